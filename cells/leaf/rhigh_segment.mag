magic
tech ihp-sg13g2
timestamp 0
<< poly >>
rect 0 2036 50 2043
rect 0 2020 7 2036
rect 43 2020 50 2036
rect 0 2000 50 2020
rect 0 -20 50 0
rect 0 -36 7 -20
rect 43 -36 50 -20
rect 0 -43 50 -36
<< polycont >>
rect 7 2020 43 2036
rect 7 -36 43 -20
<< xpolyres >>
rect 0 0 50 2000
<< metal1 >>
rect 7 2036 43 2041
rect 7 2015 43 2020
rect 7 -20 43 -15
rect 7 -41 43 -36
<< properties >>
string generator cells/leaf/resistors.tcl
<< end >>
