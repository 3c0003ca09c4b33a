magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect -60 -60 1060 1060
<< mimcap >>
rect 0 920 1000 1000
rect 0 80 80 920
rect 920 80 1000 920
rect 0 0 1000 80
<< mimcapcontact >>
rect 80 80 920 920
<< metal6 >>
rect 0 920 1000 1000
rect 0 80 80 920
rect 920 80 1000 920
rect 0 0 1000 80
<< properties >>
string generator cells/leaf/cmim_unit.tcl
<< end >>
