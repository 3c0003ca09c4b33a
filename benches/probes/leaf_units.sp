leaf unit values at tt and 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param bias=100n

* RESISTOR SEGMENTS AND MIM UNIT
vrhigh rh 0 0.1
xrhigh rh 0 0 rhigh w=0.5u l=20u b=0
vrppd rp 0 0.1
xrppd rp 0 0 rppd w=0.5u l=100u b=0
vcap top 0 dc 0 ac 1
xcap top 0 cap_cmim w=10u l=10u

* FINGERS AT THE BIAS CURRENT
vdd vdd 0 1.2
ipmos pgate 0 {bias}
xp1 pgate pgate p1 vdd sg13_lv_pmos w=1u l=10u ng=1
xp2 p1 pgate p2 vdd sg13_lv_pmos w=1u l=10u ng=1
xp3 p2 pgate p3 vdd sg13_lv_pmos w=1u l=10u ng=1
xp4 p3 pgate vdd vdd sg13_lv_pmos w=1u l=10u ng=1
inmos vdd ngate {bias}
xn1 ngate ngate 0 0 sg13_lv_nmos w=2u l=5u ng=1

.control
set num_threads=1
op
let rhigh_ohm=-0.1/i(vrhigh)
let rppd_ohm=-0.1/i(vrppd)
let pmos_vsg=v(vdd)-v(pgate)
let nmos_vgs=v(ngate)
echo "rhigh_segment_ohm = $&rhigh_ohm"
echo "rppd_segment_ohm = $&rppd_ohm"
echo "pmos_stack4_vsg = $&pmos_vsg"
echo "nmos_finger_vgs = $&nmos_vgs"
set pmos_first=$&pmos_vsg
set nmos_first=$&nmos_vgs

* gm/ID from a 1 % step of the bias
alterparam bias=101n
reset
op
let pmos_gm_id=ln(1.01)/(v(vdd)-v(pgate)-$pmos_first)
let nmos_gm_id=ln(1.01)/(v(ngate)-$nmos_first)
echo "pmos_stack4_gm_id = $&pmos_gm_id"
echo "nmos_finger_gm_id = $&nmos_gm_id"

ac lin 1 1e6 1e6
let cmim_ff=-imag(i(vcap))/(2*pi*1e6)*1e15
echo "cmim_unit_ff = $&cmim_ff"
.endc
.end
