magic
tech ihp-sg13g2
timestamp 0
<< nmos >>
rect 34 0 534 200
<< ndiff >>
rect 0 193 34 200
rect 0 7 7 193
rect 23 7 34 193
rect 0 0 34 7
rect 534 193 568 200
rect 534 7 545 193
rect 561 7 568 193
rect 534 0 568 7
<< ndiffc >>
rect 7 7 23 193
rect 545 7 561 193
<< poly >>
rect 34 232 534 240
rect 34 216 50 232
rect 518 216 534 232
rect 34 200 534 216
rect 34 -18 534 0
<< polycont >>
rect 50 216 518 232
<< metal1 >>
rect 7 216 50 232
rect 518 216 561 232
rect 7 193 23 216
rect 7 2 23 7
rect 545 193 561 216
rect 545 2 561 7
<< properties >>
string generator cells/leaf/fingers.tcl
<< end >>
