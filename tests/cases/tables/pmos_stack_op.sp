direct op of a stack of four pmos leaf fingers at 100 nA
.lib cornerMOSlv.lib mos_tt
.temp 27
.param bias=100n
vdd vdd 0 1.2
ibias gate 0 {bias}
xp1 gate gate p1 vdd sg13_lv_pmos w=1u l=10u ng=1
xp2 p1 gate p2 vdd sg13_lv_pmos w=1u l=10u ng=1
xp3 p2 gate p3 vdd sg13_lv_pmos w=1u l=10u ng=1
xp4 p3 gate vdd vdd sg13_lv_pmos w=1u l=10u ng=1
.control
set num_threads=1
op
let vsg=v(vdd)-v(gate)
echo "vsg = $&vsg"
set first=$&vsg

* gm/ID from a 1 % step of the bias
alterparam bias=101n
reset
option temp=27
op
let gm_id=ln(1.01)/(v(vdd)-v(gate)-$first)
echo "gm_id = $&gm_id"
.endc
.end
