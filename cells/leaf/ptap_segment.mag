magic
tech ihp-sg13g2
timestamp 0
<< ptapdiff >>
rect 0 33 200 50
rect 0 17 25 33
rect 175 17 200 33
rect 0 0 200 17
<< ptapdiffcont >>
rect 25 17 175 33
<< metal1 >>
rect 0 33 200 38
rect 0 17 25 33
rect 175 17 200 33
rect 0 12 200 17
<< properties >>
string generator cells/leaf/guard.tcl
<< end >>
