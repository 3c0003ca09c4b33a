magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generator tests/cases/centroid/arrays.tcl
use pmos_dummy  dummy_1
timestamp 0
transform 0 -1 109 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output1_1
timestamp 0
transform 0 -1 509 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output2_1
timestamp 0
transform 0 -1 909 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output2_2
timestamp 0
transform 0 -1 1309 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output1_2
timestamp 0
transform 0 -1 1709 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output2_3
timestamp 0
transform 0 -1 2109 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output2_4
timestamp 0
transform 0 -1 2509 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output1_3
timestamp 0
transform 0 -1 2909 1 0 -1068
box -62 -62 2198 280
use pmos_finger  output1_4
timestamp 0
transform 0 -1 3309 1 0 -1068
box -62 -62 2198 280
use pmos_dummy  dummy_2
timestamp 0
transform 0 -1 4107 1 0 -1068
box -62 -62 2198 280
<< end >>
