dc sweep of a wide nmos and a 1 um nmos at the same ID/W
.lib cornerMOSlv.lib mos_sf
.temp 27
vg g 0 0
vd supply 0 0.615
vwide supply dwide 0
vunit supply dunit 0
xwide dwide g 0 0 sg13_lv_nmos w=6.451u l=1.374u ng=1
xunit dunit g 0 0 sg13_lv_nmos w=1u l=1.374u ng=1
.control
set num_threads=1

* 139.2 nA in W 6.451 um, and 139.2 nA / 6.451 in W 1 um
dc vg 0.1 0.22 0.1m
meas dc vgs_wide find v(g) when i(vwide)=139.2n
meas dc vgs_unit find v(g) when i(vunit)=21.57805n
.endc
.end
