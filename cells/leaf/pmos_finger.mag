magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -31 -31 1099 131
<< pmos >>
rect 34 0 1034 100
<< pdiff >>
rect 0 93 34 100
rect 0 7 7 93
rect 23 7 34 93
rect 0 0 34 7
rect 1034 93 1068 100
rect 1034 7 1045 93
rect 1061 7 1068 93
rect 1034 0 1068 7
<< pdiffc >>
rect 7 7 23 93
rect 1045 7 1061 93
<< poly >>
rect 34 132 1034 140
rect 34 116 50 132
rect 1018 116 1034 132
rect 34 100 1034 116
rect 34 -18 1034 0
<< polycont >>
rect 50 116 1018 132
<< metal1 >>
rect 45 116 50 132
rect 1018 116 1023 132
rect 7 93 23 98
rect 7 2 23 7
rect 1045 93 1061 98
rect 1045 2 1061 7
<< properties >>
string generator cells/leaf/fingers.tcl
<< end >>
