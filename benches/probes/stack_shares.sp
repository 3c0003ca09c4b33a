output stack shares of a threshold shift at tt and 27 C
.lib cornerMOSlv.lib mos_tt
.param bias=100n

* GATE FROM A DIODE REPLICA
vdd vdd 0 1.2
ireplica rgate 0 {bias}
xr1 r1 rgate vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xr2 r2 rgate r1 vdd sg13_lv_pmos w=1u l=10u ng=1
xr3 r3 rgate r2 vdd sg13_lv_pmos w=1u l=10u ng=1
xr4 rgate rgate r3 vdd sg13_lv_pmos w=1u l=10u ng=1

* OUTPUT STACK, DRAIN AT 0.4 V
* Each finger has a gate source of its own, so that one finger at a time
* sees its gate 1 mV lower, as a threshold 1 mV nearer zero would give it.
egate gate 0 rgate 0 1
vshift1 gate g1 0
vshift2 gate g2 0
vshift3 gate g3 0
vshift4 gate g4 0
xo1 o1 g1 vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xo2 o2 g2 o1 vdd sg13_lv_pmos w=1u l=10u ng=1
xo3 o3 g3 o2 vdd sg13_lv_pmos w=1u l=10u ng=1
xo4 out g4 o3 vdd sg13_lv_pmos w=1u l=10u ng=1
vout out 0 0.4

.control
set num_threads=1

* ONE SHIFT A FINGER
* Each dc run holds the nominal point and the shifted one in its own plot.
dc vshift1 0 1m 1m
let current = i(vout)
let nominal = current[0]
let delta = current[1] - current[0]
set nominal = "$&nominal"
set delta1 = "$&delta"
dc vshift2 0 1m 1m
let current = i(vout)
let delta = current[1] - current[0]
set delta2 = "$&delta"
dc vshift3 0 1m 1m
let current = i(vout)
let delta = current[1] - current[0]
set delta3 = "$&delta"
dc vshift4 0 1m 1m
let current = i(vout)
let delta = current[1] - current[0]
set delta4 = "$&delta"

* SHARES
let total = $delta1 + $delta2 + $delta3 + $delta4
let output_na = $nominal * 1e9
let stack_gm_id = total / 1e-3 / $nominal
let share1 = $delta1 / total
let share2 = $delta2 / total
let share3 = $delta3 / total
let share4 = $delta4 / total
let stack_factor = 4 * (share1 * share1 + share2 * share2 + share3 * share3 + share4 * share4)
echo output_na = $&output_na
echo stack_gm_id = $&stack_gm_id
echo share1 = $&share1
echo share2 = $&share2
echo share3 = $&share3
echo share4 = $&share4
echo stack_factor = $&stack_factor
.endc
.end
