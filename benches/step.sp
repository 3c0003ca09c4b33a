bias100n loop step bench
xdut vdd 0 out1 out2 out3 out4 out5 out6 out7 out8 bias100n

* SUPPLY
vdd vdd 0 {vdd}

* SOLVER
* KLU and the shunt, as in the dc bench.
.option klu rshunt=1e15

* OUTPUT LOADS
* Held at vout, or at the supply while the sweep is below it.
bhold hold 0 v = min({vout}, v(vdd))
vout1 out1 hold 0
vout2 out2 hold 0
vout3 out3 hold 0
vout4 out4 hold 0
vout5 out5 hold 0
vout6 out6 hold 0
vout7 out7 hold 0
vout8 out8 hold 0

* OPERATING POINT SEED
* Bench switches hold the labelled nets at their voltages from the end of the
* supply sweep through the transient's op and open at 1 us. ngspice starts
* the transient's op afresh, not from the sweep's last point, and on its own
* that op ends with g3 near 0 V at ss_wcs_cold, -40 C. The release source is
* at 0 V in the sweep, so the switches are open there.
sseed_g1 xdut.g1 seed_g1 release 0 seed
sseed_n1 xdut.n1 seed_n1 release 0 seed
sseed_x2 xdut.x2 seed_x2 release 0 seed
sseed_s2 xdut.s2 seed_s2 release 0 seed
sseed_d3 xdut.d3 seed_d3 release 0 seed
sseed_g3 xdut.g3 seed_g3 release 0 seed
sseed_d4 xdut.d4 seed_d4 release 0 seed
sseed_pb xdut.pb seed_pb release 0 seed
sseed_pf xdut.pf seed_pf release 0 seed
sseed_su xdut.su seed_su release 0 seed
vseed_g1 seed_g1 0 0
vseed_n1 seed_n1 0 0
vseed_x2 seed_x2 0 0
vseed_s2 seed_s2 0 0
vseed_d3 seed_d3 0 0
vseed_g3 seed_g3 0 0
vseed_d4 seed_d4 0 0
vseed_pb seed_pb 0 0
vseed_pf seed_pf 0 0
vseed_su seed_su 0 0
vrelease release 0 dc 0 pwl(0 1 1u 1 1.01u 0)
.model seed sw vt=0.5 vh=0.1 ron=100 roff=1e15

* CURRENT STEP INTO D3
* 0.2 nA into the compensated node, 0.3 % of the CTAT branch, so the loop
* stays linear.
istep 0 xdut.d3 pwl(0 0 150u 0 150.01u 0.2n)

.control
set num_threads=1

* SUPPLY SWEEP
* The dc bench's sweep, whose end is the operating point.
let supply = @vdd[dc]
dc vdd 0 $&supply 0.01
let last = length(v(vdd)) - 1
foreach net g1 n1 x2 s2 d3 g3 d4 pb pf su
  let voltage = v(xdut.$net)
  let seed = voltage[last]
  alter vseed_$net dc = $&seed
end
let voltage = v(xdut.g3)
let current = i(vout1)
let seed = voltage[last]
let reference = current[last]
set seed_g3 = "$&seed"
set seed_iout = "$&reference"

* TRANSIENT
* A step of at most 0.5 us kept every margin on the extracted block within
* 0.4 deg of the earlier bench, which ramped the supply and stepped at
* 0.25 us.
tran 0.25u 450u 0 0.5u

* START AGAINST THE SWEEP
let response = v(xdut.g3)
let current = i(vout1)
let moved = abs(response[0] - $seed_g3)
let change = abs(current[0] / $seed_iout - 1)
echo start of the transient: g3 $&moved V and output 1 $&change from the end of the sweep

* RESPONSE OF G3
* The follower's source follows d3 through the loop's second pole, so its
* overshoot is that of the closed loop's pole pair.
meas tran early avg response from=50u to=100u
meas tran before avg response from=100u to=150u
meas tran late avg response from=350u to=400u
meas tran after avg response from=400u to=450u
meas tran peak max response from=150u to=450u
meas tran trough min response from=150u to=450u
let step = after - before
echo g3 before $&before after $&after peak $&peak trough $&trough V

* SETTLED BEFORE AND AFTER
* Each pair of windows must agree within 5 % of the step, and the transient
* must start within 1 mV and 0.1 % of the sweep's end, or no margin is
* printed.
let taken = 0
if abs(step) gt 0
  let drift = abs(before - early) / abs(step)
  let tail = abs(after - late) / abs(step)
  echo drift before the step $&drift, after it $&tail of the step
  if (drift le 0.05) and (tail le 0.05) and (moved le 1m) and (change le 1e-3)
    let taken = 1
  end
end

* OVERSHOOT TO PHASE MARGIN
* The damping of a pole pair from its overshoot, then the phase margin of
* the loop gain that closes it. A response without overshoot has a damping
* of 1 or more, so it is given the margin of damping 1 (76.3 deg), its least.
let extreme = peak
if step lt 0
  let extreme = trough
end
let overshoot = (extreme - after) / step
echo overshoot $&overshoot
if taken eq 0
  echo step: the response is not settled or did not start from the sweep, so no margin is taken
else
  let damping = 1
  if overshoot gt 0
    let logarithm = -ln(overshoot)
    let damping = logarithm / sqrt(pi^2 + logarithm^2)
  end
  let root = sqrt(sqrt(1 + 4 * damping^4) - 2 * damping^2)
  let margin = atan(2 * damping / root) * 180 / pi
  echo damping $&damping
  echo phase_margin_deg = $&margin
end
.endc
.end
