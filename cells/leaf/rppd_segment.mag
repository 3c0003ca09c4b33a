magic
tech ihp-sg13g2
timestamp 0
<< poly >>
rect 0 10036 50 10043
rect 0 10020 7 10036
rect 43 10020 50 10036
rect 0 10000 50 10020
rect 0 -20 50 0
rect 0 -36 7 -20
rect 43 -36 50 -20
rect 0 -43 50 -36
<< polycont >>
rect 7 10020 43 10036
rect 7 -36 43 -20
<< ppolyres >>
rect 0 0 50 10000
<< metal1 >>
rect 7 10036 43 10041
rect 7 10015 43 10020
rect 7 -20 43 -15
rect 7 -41 43 -36
<< properties >>
string generator cells/leaf/resistors.tcl
<< end >>
