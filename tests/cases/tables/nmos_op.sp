direct op of one nmos at a table point
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.45
vd d 0 0.6
xm1 d g 0 0 sg13_lv_nmos w=1u l=1u ng=1
.control
set num_threads=1
op
let ids=@n.xm1.nsg13_lv_nmos[ids]
let gm=@n.xm1.nsg13_lv_nmos[gm]
let gds=@n.xm1.nsg13_lv_nmos[gds]
let sfl=@n.xm1.nsg13_lv_nmos[sfl]
let sid=@n.xm1.nsg13_lv_nmos[sid]
echo "ids = $&ids"
echo "gm = $&gm"
echo "gds = $&gds"
echo "sfl = $&sfl"
echo "sid = $&sid"
.endc
.end
