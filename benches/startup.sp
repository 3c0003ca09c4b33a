bias100n start-up bench
* RAMP CASE
xramp vdd 0 ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 ramp7 ramp8 bias100n

* FORCED CASE
xforced vdd 0 forced1 forced2 forced3 forced4 forced5 forced6 forced7 forced8 bias100n

* SUPPLY
vdd vdd 0 pwl(0 0 10u {vdd})

* SOLVER
* KLU as in the dc bench. One extracted run at ss_wcs_cold, 1.08 V, took
* 51 s with it and 23 minutes without. The dc bench's shunt is left out, so
* that nothing but the block's own start-up lifts it from the forced state.
.option klu

* ZERO-CURRENT STATE
* Bench switches hold both loops off until 200 us, while the supply ramps and
* the rest of the block settles. An .ic cannot serve, because the initial op
* at the cold slow corners falls back to a transient op that drops it.
sforce_g1 xforced.g1 vdd release 0 force
sforce_d4 xforced.d4 vdd release 0 force
sforce_n1 xforced.n1 0 release 0 force
sforce_d3 xforced.d3 0 release 0 force
sforce_g3 xforced.g3 0 release 0 force
vrelease release 0 pwl(0 1 200u 1 200.01u 0)
.model force sw vt=0.5 vh=0.1 ron=100 roff=1e15

* STEP PACING
* Three sines 120 deg apart, each on an isolated capacitor, hold the
* transient's step to 0.25 us through the ramp and the start-up (0 to
* 100 us) and through the forced case's start-up (200 to 300 us), and let it
* grow to 4 us elsewhere. A longer step in those windows can put a NaN into
* one Newton iterate of the starting loops, and ngspice then retries every
* shorter step from that iterate until the step is too small. The pace comes
* from the truncation error of the capacitors, so it holds for the default
* trtol and reltol only. The second window opens on the release, because its
* corner is a time point, and a pace that starts between two long steps is
* not seen.
bpace1 pace1 0 v = (time < 100u || (time >= 200u && time < 300u)) ? sin(2*pi*560k*time) : 0
cpace1 pace1 0 1p
bpace2 pace2 0 v = (time < 100u || (time >= 200u && time < 300u)) ? sin(2*pi*560k*time + 2*pi/3) : 0
cpace2 pace2 0 1p
bpace3 pace3 0 v = (time < 100u || (time >= 200u && time < 300u)) ? sin(2*pi*560k*time + 4*pi/3) : 0
cpace3 pace3 0 1p

* OUTPUT LOADS
* Held at vout, or at the supply while the ramp is below it.
bhold hold 0 v = min({vout}, v(vdd))
vramp1 ramp1 hold 0
vramp2 ramp2 hold 0
vramp3 ramp3 hold 0
vramp4 ramp4 hold 0
vramp5 ramp5 hold 0
vramp6 ramp6 hold 0
vramp7 ramp7 hold 0
vramp8 ramp8 hold 0
vforced1 forced1 hold 0
vforced2 forced2 hold 0
vforced3 forced3 hold 0
vforced4 forced4 hold 0
vforced5 forced5 hold 0
vforced6 forced6 hold 0
vforced7 forced7 hold 0
vforced8 forced8 hold 0

.control
set num_threads=1

* TRANSIENT
* The forced case keeps 600 us after its release, so a settling past the
* row's 500 us still shows.
tran 0.25u 0.8m 0 4u

let last = length(time) - 1
let index = vector(length(time))
let release = 200u
let band = 0.05
let tolerance = 0.01

* FORCED NETS AT RELEASE
let before = vecmax((time lt release) * index)
let supply = v(vdd)
let high = supply[before]
let g1 = v(xforced.g1)
let d4 = v(xforced.d4)
let n1 = v(xforced.n1)
let d3 = v(xforced.d3)
let g3 = v(xforced.g3)
let miss_g1 = abs(g1[before] - high)
let miss_d4 = abs(d4[before] - high)
let miss_n1 = abs(n1[before])
let miss_d3 = abs(d3[before])
let miss_g3 = abs(g3[before])
let failed = (miss_g1 gt tolerance) + (miss_d4 gt tolerance) + (miss_n1 gt tolerance)
let failed = failed + (miss_d3 gt tolerance) + (miss_g3 gt tolerance)
let taken = failed eq 0
echo forced nets at release: g1 $&miss_g1 d4 $&miss_d4 n1 $&miss_n1 d3 $&miss_d3 g3 $&miss_g3 V from their forced values

* SETTLING AND FINAL CURRENT
* Settling is counted from the start of the ramp and from the release. It
* ends at the band crossing after the last point outside 5 % of the final
* current, interpolated between the two points around it.
foreach case ramp forced
  strcmp other $case ramp
  if $other eq 0
    let start = 0
    let valid = 1
  else
    let start = release
    let valid = taken
  end
  foreach output 1 2 3 4 5 6 7 8
    let current = i(v$case$output)
    let final = current[last]
    let deviation = abs(current - final)
    let limit = band * abs(final)
    let outside = (deviation gt limit) * (time ge start)
    let worst = vecmax(outside * index)
    let settle = 0
    if outside[worst] gt 0
      let after = worst + 1
      let early = deviation[worst]
      let late = deviation[after]
      let fraction = (early - limit) / (early - late)
      let settle = (time[worst] + fraction * (time[after] - time[worst]) - start) * 1e6
    end
    let iout = valid * final * 1e9
    echo settle_us = $&settle
    echo iout_final_na = $&iout
  end
end

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vdd) i(vramp1) i(vramp2) i(vramp3) i(vramp4) i(vramp5) i(vramp6) i(vramp7) i(vramp8) i(vforced1) i(vforced2) i(vforced3) i(vforced4) i(vforced5) i(vforced6) i(vforced7) i(vforced8)
.endc
.end
