# bias100n

bias100n gives eight 100 nA currents from PMOS sources. A beta-multiplier core makes a PTAT current in rhigh, a VGS/R2 loop makes a CTAT current in rppd, NMOS sinks copied from both sum them into a PMOS diode, and an RC filter carries that diode's gate to the eight outputs. Every device is built from the leaf cells of doc/leaf_cells.md: PMOS fingers of 1 µm by 10 µm, NMOS fingers of 2 µm by 5 µm, rhigh segments of 65.08 kΩ, rppd segments of 50.92 kΩ and cmim units of 151.6 fF (tt, 27 °C).

`beibias size` computes the sizing in design/bias100n.sizing from the targets and choices of design/bias100n.tcl and the device tables (see Sizing below). `beibias netlist` writes cells/bias100n.spice from it, one kit instance for every finger, segment and unit, and no m=.

| Port | Direction | Range |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | 0 V |
| out1 to out8 | output, sourcing | held at 0.2 V to 0.6 V by the receiving block |

## Circuit

| Part | Devices (fingers, series × parallel) | Nets | Role |
|---|---|---|---|
| core PMOS mirror | core_pmos_diode 1 × 2, core_pmos_copy 1 × 2 | g1, n1 | closes the beta multiplier |
| core NMOS pair | core_nmos_diode 1 × 1 (M1), core_nmos_wide 1 × 8 (M2, K = 8) | n1, s2 | ΔVGS = n·UT·ln K across R1 |
| cascode | core_cascode 1 × 8, gate on d3 | x2 | holds the drain of M2 against the supply |
| R1 | 26 rhigh segments, 1.69 MΩ | s2 | sets the PTAT current |
| CTAT stack | ctat_stack 12 × 1 (W 2 µm, L 60 µm) | d3, g3 | its VGS sits across R2 |
| follower | ctat_follower 2 × 1 | d4, g3 | supplies the current of R2 |
| R2 | 90 rppd segments, 4.58 MΩ | g3 | sets the CTAT current VGS/R2 |
| CTAT mirror | ctat_pmos_diode 1 × 2, ctat_pmos_copy 1 × 2 | d4, d3 | biases the stack with the loop's own current |
| cross copies | ctat_core_copy 4 × 1 (core into d3), core_ctat_copy 8 × 1 (CTAT into n1) | d3, n1 | each loop starts the other |
| compensation | 40 cmim units, 6.06 pF from d3 to vss | d3 | dominant pole of the VGS/R2 loop |
| start-up | startup_sense 8 × 1, startup_sink 1 × 8, startup_hold 1 unit, startup_pull 1 × 1, startup_push 3 × 1 | su | pulls g1 down and charges d3 during the supply ramp |
| summing sinks | sink_ptat 4 × 1 (gate n1), sink_ctat 27 × 1 (gate g3) | pb | PTAT and CTAT parts of the output |
| bias line | line_diode 9 × 1 | pb | sets the outputs' gate; carries 0.46 of an output current |
| filter | 76 rhigh segments (4.95 MΩ), 20 cmim units (3.03 pF) to vdd | pf | removes the white noise of the line above about 10 kHz |
| outputs | output 4 × 1 (W 1 µm, L 40 µm), eight times | out1 to out8 | gm/ID 6.5 per volt at 100 nA |

### Why this topology

- R1 stays rhigh, as the statement of work asks, and R2 is rppd (design review, finding R1). At tt and 27 °C the PTAT copy is 28 % of the summed current (a short run of the schematic outside CI).
- The cascode on M2 takes its gate from d3, which sits two VGS above ground and hardly moves with the supply. It brought the worst line change of the architecture's probe from 4.3 % to 0.79 %.
- The VGS/R2 loop biases its stack with its own current, so the CTAT current does not follow the PTAT core. A copy of the core current into d3 starts the loop from the core, and a 1/16 copy of the loop's current into n1 starts the core from the loop. Without the second copy the block can rest with the loop on and the core off (design review, C2).
- The stack is 12 fingers in series. With 6, in a short run outside CI, the stack and M2 were 80 mV short of saturation at ff_wcs_hot and 125 °C, where every NMOS leaks about 22 nA a finger at zero VGS and the follower's VGS falls to zero.
- The sinks run in weak inversion with long channels, and the bias-line diode is ten fingers in series, so it carries 0.4 of an output's current at the outputs' current density (finding C4).

### Start-up

The start-up branch senses the bias line and acts from the supply ramp. startup_sense copies the line diode's current into su, against startup_sink, eight NMOS fingers whose gates sit at vss. The cmim unit on su (startup_hold) holds su low while the supply ramps, because the gates of the pull and push devices couple it to vdd, so startup_pull pulls g1 down into n1 and startup_push charges d3. Both loops then start, the line current overcomes the sink's leakage, su rises to vdd and both switches turn off. The sink's source is on x2 rather than vss. At the operating point x2 is 0.14 to 0.5 V above its gate, which cuts the sink's leakage into the core to tens of pA at 125 °C, while in the zero-current state x2 is at 0 V.

The branch is armed by the low charge that startup_hold keeps on su from the ramp, not by the sense. Once su is high, only the sink's leakage discharges it, so at −40 °C a zero-current state entered with the supply already up is left far later than the start-up row's 500 µs. At ff, −40 °C and 1.32 V a zero-current state with su low is left late as well: the line current that the branch starts can lift su and turn the branch off before the loops hold themselves. The start-up row is met for the supply ramp, which is what the start-up bench runs; no bench of ours enters either of these states.

We tried three other senses first, each in a short run of the schematic:

- su held by a PMOS diode chain on n1 and fed by a copy of g1. The pull still carried 4.9 nA at ff_bcs_hot, 125 °C, and op found a near-zero state at ss_wcs_cold, −40 °C, with the start-up off.
- A copy of g1 against a CTAT sink, which cost 18 nA of supply at tt.
- A copy of g1 against a leaking sink. The core's own leakage in the zero-current state made the copy win at −40 °C, and at ff and 125 °C the sink's leakage (27 nA a finger) made it lose at the operating point.

The current that the start-up branch puts into the loops at 125 °C is at most 108 pA (ff_wcs_hot, `make check-block` in the clean-clone CI of commit e066185).

startup_push is three fingers in series. With two, the push drove d3 to about 1 V in the forced case at fs, 1.32 V. The stack then pulled d3 well below its operating point, the VGS/R2 loop went off while the core ran on, and d3 recovered only on the current of ctat_core_copy into its 6 pF, so the outputs needed 484 µs after the release to settle. Three fingers settle there in 215 µs and four in 207 µs, but four slow the ramp case to 239 µs (short runs of that deck outside CI).

### Compensation

The VGS/R2 loop has 42 to 50 dB of gain at DC. Its second pole is at g3, where the stack and the CTAT sink (39 fingers in all) load the follower. In short runs of the schematic outside CI, with a stack of 6 fingers and a follower of two fingers in parallel, 10 cmim units on d3 left a least phase margin of 34° and 20 units 57.5°. The stack of 12 fingers in series, the CTAT sink of 30 and a follower of two fingers in series then brought 20 units down to 20.5°, and 40 units (6.06 pF) gave 52.4°. With the CTAT sink of 27 that `beibias size` chose, 40 units give 54.6°. The loop is broken at the follower's gate by a series source, which keeps the op, and runs at every corner at −40, 27 and 125 °C with all the block's own loads on it.

After layout the loop cannot be broken, because the extracted netlist is flat and splits d3 into pieces. The step bench (benches/step.sp) therefore holds it on whatever netlist signoff gives it. It starts from the operating point of the dc bench, the end of a dc sweep of the supply from 0 V in steps of 10 mV, and runs the step alone. ngspice does not start a transient's op from the last solution of a sweep before it. At tt, 27 °C the op after the sweep took the same 1792 iterations (gmin stepping, then source stepping) as without the sweep, and at ss_wcs_cold, −40 °C it failed and fell back to the transient op, which ended 0.38 V away from the sweep's g3 and 76 % away from its output 1. Bench switches therefore hold the ten labelled nets (g1, n1, x2, s2, d3, g3, d4, pb, pf, su) at their voltages from the end of the sweep through the transient's op and open at 1 µs. Their release source is at 0 V in the dc analysis, so they are open during the sweep. At 150 µs a current source steps 0.2 nA into the labelled net d3, and the run ends at 450 µs with a step of at most 0.5 µs. The bench takes the overshoot of g3 over its settled level, turns it into the damping of a pole pair and that into the phase margin of the loop gain that closes it. It prints no margin when g3 at the start of the transient is more than 1 mV from the end of the sweep, when output 1 is more than 0.1 % from it, or when either pair of 50 µs windows before the step (50 to 100 and 100 to 150 µs) or at the end (350 to 400 and 400 to 450 µs) drifts by more than 5 % of the step. It gives a response without overshoot the margin of damping 1 (76.3°), the least that such a response can have. Our own row phase_margin in signoff/bias100n.toml holds it to 45° at every corner at −40, 27 and 125 °C. Until commit 5e73c88 the bench ramped the supply from 0 V in 10 µs and stepped at 700 µs, with a step of at most 0.25 µs over 1 ms.

On one extraction of the block, built outside CI, the margins of the two benches are below, from `signoff sim signoff/bias100n.toml step -j 3` on commit bf21ba0 (before) and 5e73c88 (now), with the machine's load between 7 and 12 on eight cores. Every transient started within 8.2 nV of the sweep's g3 and 0.0045 % of its output 1, and the windows before the step agreed to the printed digits. The transient's op with the nets held warned of a singular matrix in 13 of the 21 runs and then converged by dynamic gmin stepping. No margin moved by more than 0.34° (ss_wcs_cold, 125 °C), and the least is 58.86° at ss_bcs_cold, −40 °C, against 58.94° before.

| Corner | −40 °C, before and now (°) | 27 °C, before and now (°) | 125 °C, before and now (°) |
|---|---|---|---|
| tt | 63.64, 63.56 | 67.30, 67.23 | 72.62, 72.53 |
| ss_wcs_cold | 67.22, 67.22 | 70.20, 70.20 | 74.56, 74.23 |
| ff_bcs_hot | 59.02, 58.95 | 63.59, 63.54 | 70.06, 70.10 |
| ff_wcs_hot | 67.56, 67.56 | 71.53, 71.53 | 76.35, 76.35 |
| ss_bcs_cold | 58.94, 58.86 | 62.46, 62.40 | 67.25, 67.25 |
| sf | 63.49, 63.50 | 67.00, 66.94 | 71.93, 71.93 |
| fs | 63.71, 63.71 | 67.66, 67.66 | 73.44, 73.44 |

On the schematic, `make check-step` runs the same bench at those 21 points and holds each margin within 10° of the loop-gain run of check-block. In `signoff sim signoff/bias100n.toml step --schematic`, run in main and held against the loop-gain runs of the clean-clone CI of commit a023dd1, the ramped bench gave 3.7° to 7.6° more than the loop gain (largest at fs, 125 °C), because the loop has more poles than the pair that the formula assumes. At ff_wcs_hot, 125 °C its response had no overshoot (76.3° against 69.5°). The bench of commit 5e73c88 (`signoff sim signoff/bias100n.toml step --schematic -j 3` and `beibias check-step` against `beibias check-block --workers 3`, run on tables copied from the clean-clone CI of commit bf21ba0) gives 3.3° to 7.9° more than the loop gain, largest again at fs, 125 °C, and passes. It finds a small overshoot at ff_wcs_hot, 125 °C (74.7°), and the other 20 points moved by at most 0.70° (ff_wcs_hot, 27 °C) from that CI's run of the ramped bench. A half-sized capacitor (20 units, the planted fault compensation_cut) gives 20.4° at ss_bcs_cold, −40 °C in one run of the schematic, and on the fault's extracted copy in a `signoff run` in main signoff found 22.7° at ff_bcs_hot, −40 °C, with 19 of the 21 points below 45°. On a scratch copy with the fault's patch, its layout rebuilt and extracted there, the bench of commit 5e73c88 gives 22.62° (ff_bcs_hot) to 35.96° (ff_wcs_hot) at the seven corners at −40 °C, all below 45°, against 22.70° to 36.04° from the ramped bench on the same copy.

## Simulated figures

From `signoff sim signoff/bias100n.toml dc --schematic` and `line --schematic` on the schematic of this sizing, the runs whose values also make tests/fixtures/size/values.csv (the benches and items of `signoff run`). The output current is the worst of the eight outputs at each condition, and the line change is the worst over both vout and the three temperatures of the line row.

| Corner | Supply at 27 °C, 1.2 V (nA) | Least output (nA) | Greatest output (nA) | Worst line change (%) |
|---|---|---|---|---|
| tt | 269.9 | 89.9 | 100.9 | 1.88 at 125 °C, 0.6 V |
| ss_wcs_cold | 253.8 | 88.5 | 95.0 | 1.90 at 125 °C, 0.6 V |
| ff_bcs_hot | 299.9 | 93.9 | 112.1 | 1.91 at 125 °C, 0.6 V |
| ff_wcs_hot | 207.2 | 66.5 | 75.6 | 1.88 at 125 °C, 0.6 V |
| ss_bcs_cold | 357.9 | 118.0 | 139.8 | 2.16 at 125 °C, 0.6 V |
| sf | 283.3 | 92.8 | 101.5 | 1.81 at 125 °C, 0.6 V |
| fs | 256.8 | 86.7 | 100.2 | 1.96 at 125 °C, 0.6 V |

- Spread of the output current over all 210 conditions of the iout row: 139.79 / 66.55 = 2.10, against 2.3 of the budget and 2.67 of the row. The least is at ff_wcs_hot, 27 °C, 1.08 V, 0.6 V out, the greatest at ss_bcs_cold, 125 °C, 1.32 V, 0.2 V out, and their geometric mean is 96.5 nA. The spread comes from the corners, not from temperature: at tt the output moves between 89.9 and 100.9 nA from −40 to 125 °C. `beibias spread` reads it from report.json and fails above 2.3.
- The worst line change is 2.16 % at ss_bcs_cold, 125 °C with the outputs at 0.6 V, the corner of finding R5 and case S1.
- Supply: 269.9 nA at tt and 357.9 nA at ss_bcs_cold (357.6 nA with the push of two fingers), a corner factor of 1.33.
- The sizing that simulation chose before `beibias size` (a CTAT sink of 30 fingers, a bias-line diode of 10 and R_f of 77 segments) gave a spread of 2.14 (67.85 to 145.1 nA) and a worst line change of 2.22 % in the clean-clone CI of commit 5b7f845.

### After extraction

signoff runs every row on the netlist that Magic extracts from the layout with R and C (doc/layout.md). All seven binding rows pass there. The extracted figures are from `signoff run signoff/bias100n.toml` in the clean-clone CI of commit ebbb97a (300 s of spec runs on eight cores, last line SIGNOFF PASS), and the schematic's from the clean-clone CI of commit b204a12.

| Row | Limit | Schematic | Extracted | Worst point after extraction |
|---|---|---|---|---|
| supply | at most 500 nA | 357.9 nA | 357.4 nA | ss_bcs_cold |
| iout | 60 to 160 nA | 66.55 to 139.79 nA | 66.66 to 139.76 nA | ff_wcs_hot, 27 °C, 1.08 V, 0.6 V out |
| line | at most 5 % | 2.16 % | 2.24 % | ss_wcs_cold, −40 °C, 0.6 V out |
| noise | at most 0.2 % | 0.0560 % | 0.0559 % | tt |
| mismatch | σ at most 1 % | 0.511 % | 0.465 % | tt, 40 samples |
| startup_time | at most 500 µs | 325.3 µs | 331.3 µs | ss_wcs_cold, 1.08 V |
| startup_current | 60 to 160 nA | 74.16 nA | 74.30 nA | ff_wcs_hot, 1.08 V |
| phase_margin (own row) | at least 45° | 58.4° | 58.9° | ss_bcs_cold, −40 °C |
| iout_nominal (own row) | 60 to 160 nA | not run | 67.21 to 123.98 nA | ff_wcs_hot, 27 °C, 1.2 V, 0.4 V out |
| startup_time_cold (own row) | at most 500 µs | not run | 331.3 µs | ss_wcs_cold, 1.08 V |
| startup_current_cold (own row) | 60 to 160 nA | not run | 88.16 nA | ss_wcs_cold, 1.08 V |
| phase_margin_cold (own row) | at least 45° | not run | 58.86° | ss_bcs_cold, −40 °C |

- The phase_margin row is ours. Its extracted figures are from `signoff run signoff/bias100n.toml` in main with the step bench added, and the clean-clone CI of commit a67dfbf gave the same least margin (58.937° at ss_bcs_cold, −40 °C, spec runs 390 s on eight cores). The schematic's are from `signoff sim signoff/bias100n.toml step --schematic`. Extraction adds 159 fF of wiring to d3, which slows the dominant pole, and only 77 fF to g3 and 89 fF to d4, so the margin rises by 0.3° to 1.0° (ff_wcs_hot at 125 °C has no overshoot on either and stays at 76.3°).
- The paced start-up bench and the step bench that starts from the dc sweep (commit 5e73c88, runs on a build outside CI) give 331.28 µs, 74.292 nA and 58.86° at the same worst points after extraction, and 57.96° on the schematic (Start-up bench and Compensation). The clean-clone CI of commit 1c4d932 gave the same three figures.
- The last four rows are ours and hold the specification's limits at the points where a planted fault shows: iout_nominal at 27 °C, 1.2 V and 0.4 V out at every corner for the quartered core resistor, startup_time_cold and startup_current_cold at ss_wcs_cold and ss_bcs_cold at 1.08 V for the opened start-up branch, and phase_margin_cold at −40 °C at every corner for the halved compensation capacitor. Each fault's copy runs only its row (doc/ci.md). Their figures are from the clean-clone CI of commit 1c4d932, and the whole rows still run and gate.
- The mc bench takes its operating point at the end of a supply ramp, as the dc bench does, since op failed (gmin stepping, source stepping and the transient op) for one of the 40 samples on the extraction of a CI run. On the extraction in main the ramp gave the same σ of 0.4653 % in 20 s for the 40 samples.
- The extracted netlist numbers its devices in another order, so the kit draws other mismatch values for the same seeds, and σ moves from 0.511 % to 0.465 %. The formula gives 0.459 %.
- The worst line change moved from ss_bcs_cold at 125 °C to ss_wcs_cold at −40 °C, where the DC solution is ambiguous by about 1 % (Simulation notes). It is 2.245 % there, and a run in main of the first floorplan gave 2.244 % at the same point.
- The noise bench's op goes straight to source stepping (doc/layout.md). Its first output lands 1.15 % lower in current than the seven after it (91.90 against 92.96 nA at tt on the extracted block, one run of the deck in ngspice), the same ambiguity, and the noise share of all eight lies between 0.0553 % and 0.0559 %.
- The stretch row of drift is still not measured, as on the schematic (misses:drift/tt).

### Supply branches at tt, 27 °C, 1.2 V

| Branch | Current (nA) |
|---|---|
| core, M2 side (core_pmos_diode, cascode, M2, R1) | 39.7 |
| core, M1 side (core_pmos_copy into M1) | 40.0 |
| CTAT copy into n1 (core_ctat_copy) | 4.3 |
| VGS/R2 loop, follower and R2 (ctat_pmos_diode) | 68.5 |
| VGS/R2 loop, stack (ctat_pmos_copy) | 68.8 |
| core copy into the stack (ctat_core_copy) | 5.0 |
| start-up sense | 0.4 |
| bias line (line_diode, both sinks) | 42.2 |
| total | 269.0 |

`make check-block` reads the branches from the drain current of every PMOS stack on vdd at the end of a supply ramp, and fails when they sum to more than the 330 nA of the architecture's budget or differ from the supply less the outputs of the same run by more than 2 %. They sum to 269.0 nA against 269.9 nA; we have not traced the remaining 1 nA.

### Checks of our own

`make check-block` (beibias/block.tcl) runs on the schematic and writes build/block_check/report.md. The figures below and the branch currents above are from `beibias check-block --workers 4` on this sizing (132 s).

| Check | Figure | Holds |
|---|---|---|
| headroom at 1.08 V, outputs at 0.6 V, every corner at −40, 27 and 125 °C | least margin 10.5 mV (ctat_stack, ff_wcs_hot, 125 °C), then 14.5 mV (sink_ctat, ss_bcs_cold, 125 °C) | no judged stack below 0 mV |
| phase margin of the VGS/R2 loop, every corner at −40, 27 and 125 °C | least 54.6° (ff_bcs_hot, −40 °C), 61.0° at tt, 27 °C | at least 45° |
| ringing of a 0.2 nA step into d3 at tt, 27 °C | 3.4 % overshoot, damping 0.73, 66.8° | within 10° of the loop gain at tt |
| start-up current at 125 °C, ff corners, 1.08 to 1.32 V | at most 108 pA (push of three fingers, CI of e066185); 120 pA with two | at most 1 nA |
| PTAT current of M2 at tt, 27 °C | 39.7 nA simulated, 43.0 nA from n·UT·ln K / R1 | within 20 % |
| supply branches at tt, 27 °C | 269.0 nA, against 269.9 nA of supply less the outputs | at most 330 nA, within 2 % |

The headroom margin is VDS less VDSAT of the drain-side finger of each branch, because a series stack is saturated when that finger is. Diodes are printed but not judged: in weak inversion a diode's VDS, equal to its VGS, is below the model's saturation voltage by nature (core_nmos_diode sits at −79 mV at ff_wcs_hot, 125 °C). The start-up switches are not judged either, because they sit in triode or off by design.

The calculated PTAT current is ln 8 / (gm/ID · R1), with gm/ID 28.5 per volt from the unit table at the diode's current density (so n·UT = 35.0 mV) and R1 = 26 × 65.08 kΩ. The simulation is 8 % lower. The copy of the CTAT current into n1 (4.3 nA) raises M1's current over M2's, which the formula leaves out.

The phase margin from the ringing assumes a pole pair, from whose overshoot it takes the damping and then the margin. A factor of 2 in the margin or a swapped sign would put the two far apart.

### Noise

The noise bench runs .noise from 1 Hz to 10 kHz at 20 points a decade at tt, 27 °C, 1.2 V, with every output held at 0.4 V and its current sensed by a CCVS on the 0 V source that holds it. It prints inoise_pct, the rms output noise over the band relative to the DC current, for each output. `signoff sim signoff/bias100n.toml noise --schematic` on this sizing gave 0.0560 % as the worst of the eight outputs, against 0.2 % of the noise row and 0.1 % of the budget. Output 1 carries 51.45 pA rms at 91.88 nA (`beibias block-noise`, doc/noise_check.md). With the sizing before `beibias size` the clean-clone CI of commit 5b7f845 gave 0.0557 %. In that sizing's transient check the largest contributions over 316 Hz to 10 kHz came from the CTAT mirror (ctat_pmos_diode and ctat_pmos_copy), then from the output stack itself, the bias-line diode and R_f.

### Temperature drift

The tempco bench sweeps the temperature at tt in steps of 1 K, from 27 °C up to 125 °C and from 27 °C down to −40 °C, so that every point is a Newton solution from its neighbour. Both sweeps must start and end on the dc bench's operating point at the same temperature within 0.1 %, or the bench prints no figure. The drift of output 1 is its greatest less its least current over both sweeps, over the current at 27 °C times 165 K.

On this sizing the bench prints no figure, so the drift row is not measured (clean-clone CI of commit e066185). Both sweeps start within 0.001 % of the ramp at 27 °C, but the sweep down ends at 91.50 nA against the ramp's 90.72 nA at −40 °C, and the sweep up at 100.58 nA against 99.99 nA at 125 °C. A transient start-up of the block at tt, −40 °C ends at 90.72 nA, on the ramp's value. The core's nets of the two solutions at −40 °C agree within 0.05 mV, while pf differs by 1.1 mV and pb by 0.6 mV. We have not found which part of the circuit allows two DC solutions this close. The same two values appear in ramps of the supply at other temperatures: supply ramps at every 5 K jumped by 0.9 % between −15 and −10 °C, and one ended at 92.56 nA at 27 °C (short runs outside CI).

| Output 1 at tt, 1.2 V, 0.4 V out | Ramp of the supply (nA) | Sweep of the temperature from 27 °C (nA) |
|---|---|---|
| −40 °C | 90.72 | 91.50 |
| 27 °C | 91.88 | 91.88 |
| 125 °C | 99.99 | 100.58 |
| box-method drift | 611.3 ppm/K | 598.5 ppm/K |

The drift check of `make test` (`beibias drift`) therefore has no swept figure to hold against the three dc points and is listed under misses: in signoff/pending. With the push of two fingers the two methods agreed (611.43 and 611.44 ppm/K), and the sizing before `beibias size` gave 744.0 ppm/K. The drift is a stretch row without a limit.

### Start-up bench

The startup bench (benches/startup.sp) holds two copies of the block on one supply, which ramps from 0 V to vdd in 10 µs, with every output held as in the dc bench. The first copy is the ramp case. In the second, switches of the bench hold g1 and d4 at vdd and n1, d3 and g3 at 0 V until 200 µs, and then open. su is not held, so it keeps the charge that the ramp left on it. The bench reads the five nets just before the release, and where one is more than 10 mV from its forced value it prints that case's final currents as 0. The transient runs to 0.8 ms. Its step is held to 0.25 µs through the ramp and the start-up of the ramp case (0 to 100 µs) and through the forced case's start-up (200 to 300 µs), and may grow to 4 µs elsewhere (Time step, below). settle_us is the time after which an output stays within 5 % of its current at 0.8 ms, counted from the start of the ramp or from the release, with the band crossing interpolated between the two points around it. At ss_wcs_cold, 1.08 V a run to 3 ms moved no output by more than 0.001 % after 1 ms, and the forced case ends 0.05 % below its value at 1 ms. A step of at most 0.1 µs and a run to 1 ms, used first, gave settling times within 0.8 µs of a uniform step of at most 0.25 µs at every corner and took 2.2 times as long, which signoff's planted start-up fault, whose 21 runs go one after another, could not afford in CI. The uniform step of 0.25 µs served until commit 5e73c88.

From `signoff sim signoff/bias100n.toml startup --schematic -j 3` on this sizing with the paced bench of commit 5e73c88 (2 min 2 s of CPU for the 21 runs), the worst of the three supplies and eight outputs at each corner. The uniform step of 0.25 µs (`-j 6`, 2 min 7 s) gave the same least currents and settling times within 0.2 µs of these.

| Corner | Ramp case settling (µs) | Forced case settling (µs) | Least final current (nA) |
|---|---|---|---|
| tt | 234.5 | 207.2 | 91.14 |
| ss_wcs_cold | 325.2 | 318.8 | 88.18 |
| ff_bcs_hot | 137.1 | 143.4 | 109.92 |
| ff_wcs_hot | 199.4 | 153.8 | 74.16 |
| ss_bcs_cold | 228.6 | 221.5 | 117.61 |
| sf | 228.4 | 209.5 | 93.51 |
| fs | 239.7 | 214.7 | 88.24 |

- The slowest start is at ss_wcs_cold, 1.08 V, 325 µs against the row's 500 µs. At every corner the slowest supply is the lowest, except at ff_bcs_hot.
- The forced nets were within 0.31 mV of their forced values at the release at every corner and supply, and the two cases end within 0.06 % of each other.
- With the start-up branch opened (tests/faults/startup_open.patch), both cases stay below 0.0001 nA at ss_wcs_cold and ss_bcs_cold at every supply, so signoff's startup_open fault fails our row startup_current_cold, which holds the startup_current limits at those two corners at 1.08 V. At 27 °C and 125 °C the block starts without the branch, as in finding C2. On a scratch copy with that patch, its layout rebuilt and extracted there, the paced bench ends at 2.2e-5 to 2.5e-5 nA in both cases at ss_wcs_cold and ss_bcs_cold, 1.08 V, and the uniform step of 0.25 µs gave the same, so startup_current fails there with either. The startup_time item passes at those two points with either bench (313.0 and 353.0 µs paced, 328.5 and 337.5 µs before), because a current that stays near zero settles as well. Only the current row catches the fault.
- `make check-startup` holds the ramp case's final currents against the dc bench at tt, 1.2 V and at ss_wcs_cold, 1.08 V, with the outputs at 0.4 V, within 1 %. `beibias check-startup --workers 4` on this sizing gave ratios of 0.99997 at tt and 0.99996 at ss_wcs_cold (38 s). With the paced bench, `beibias check-startup --workers 1` gave 0.99993 and 0.99995 (27 s). With the push of two fingers the dc bench ended at 88.877 nA at ss_wcs_cold against 88.231 nA of the ramp, a ratio of 0.9927, although the push is off at the operating point and the transient did not move. This is the step dependence of the dc bench's end point at the cold slow corners (Simulation notes).

#### Time step

A uniform step of at most 1 µs, in place of 0.25 µs, stopped with "timestep too small" at 4 of the 21 extracted points and 11 of the 21 schematic points (`signoff sim signoff/bias100n.toml startup -j 3` with the bench's step changed, outside CI). On the extraction it stopped at ss_wcs_cold and ss_bcs_cold at 1.2 and 1.32 V, 35.5 to 45.5 µs into the ramp case, at a node between rppd segments of R2 near vss. On the schematic ngspice named g1, of the ramp case at 29.5 to 60.5 µs at the cold slow corners, and of the forced case 8 to 41 µs after the release at tt, ss_wcs_cold and fs. Every stop falls in the fast part of a start-up, long after the ramp has crossed vout at 3.0 to 3.7 µs. A plain PWL source with its corner where the ramp crosses vout, which gives the same hold as the min() form and makes the corner a time point, stopped at the same time and node (ss_wcs_cold, 1.2 V, extracted), so the corner of the output holds is not the cause.

With `set ngdebug` the schematic run at ss_bcs_cold, 1.2 V reported that g1 was NaN in the Newton iteration at 29.5 µs. After that ngspice retried at every shorter step down to 1.25e-18 s and failed each time, with the iteration limit at 10 or 200, with KLU or Sparse, with trapezoidal, gear or backward Euler integration and with a shunt of 1e12 or 1e15 Ω alike, and the kit's R3 resistors then warned of voltages beyond vmax. In the ngspice source that we read (the analysis and OSDI load routines of the public repository, not the build of ngspice-45 on this machine), a rejected step keeps the last iterate as the start of the next try, and the OSDI models (PSP103 and R3) are evaluated at that iterate rather than at a prediction from the accepted points. One bad iterate in a start-up therefore ends the run. Neither model limits its terminal voltages, and ngspice's node damping did not help.

The safe step depends on the netlist. A uniform step of 0.5 µs ran at all 21 extracted points but stopped at 3 schematic points, and 0.35 µs in the start-up windows stopped at one. The bench therefore keeps 0.25 µs where the loops start and lets the step grow elsewhere. ngspice has one maximum step for the whole run, so three sines 120° apart, each on an isolated 1 pF capacitor, set the pace through their truncation error. In a test deck they held the step to 0.24 to 0.26 µs inside the windows with 39 rejected steps in about 1100, where a sine and a cosine gave 385. The second window opens on the release, because a pace that starts between two steps of 4 µs is not seen. The latest stops seen with longer steps were 60.5 µs into the ramp case and 55.8 µs after the release (schematic, ss_wcs_cold, 1.08 V, at 1 µs and 0.5 µs), so the windows end about 40 µs after them. The outputs themselves rise later, at ss_wcs_cold, 1.08 V from about 90 µs and 290 µs, through steps of up to 4 µs. A start-up that moves out of the windows in another sizing or layout would stop the run with "timestep too small" rather than give a wrong figure.

The table holds the worst of the eight outputs at each point, from `signoff sim signoff/bias100n.toml startup -j 3` on commit bf21ba0 (before) and 5e73c88 (now) on one build outside CI and its extraction, with the machine's load between 7 and 12 on eight cores. The two changes are the largest over both cases and all eight outputs, signed.

| Corner | Supply (V) | Ramp case settling, before and now (µs) | Forced case settling, before and now (µs) | Least final current, before and now (nA) | Largest settling change (µs) | Largest current change (%) |
|---|---|---|---|---|---|---|
| tt | 1.08 | 237.38, 237.22 | 212.84, 212.76 | 91.171, 91.168 | −0.16 | −0.004 |
| tt | 1.2 | 228.86, 228.69 | 208.71, 208.63 | 91.907, 91.903 | −0.17 | −0.005 |
| tt | 1.32 | 222.23, 222.08 | 205.43, 205.33 | 92.520, 92.514 | −0.15 | −0.006 |
| ss_wcs_cold | 1.08 | 331.31, 331.28 | 326.95, 326.87 | 88.167, 88.162 | −0.13 | −0.007 |
| ss_wcs_cold | 1.2 | 313.77, 313.69 | 309.01, 308.89 | 88.984, 88.977 | −0.18 | −0.009 |
| ss_wcs_cold | 1.32 | 302.56, 302.43 | 297.51, 297.36 | 89.629, 89.623 | −0.18 | −0.011 |
| ff_bcs_hot | 1.08 | 138.71, 138.67 | 113.53, 113.52 | 110.054, 110.056 | −0.05 | +0.002 |
| ff_bcs_hot | 1.2 | 136.94, 136.93 | 126.92, 126.85 | 111.129, 111.134 | −0.07 | +0.004 |
| ff_bcs_hot | 1.32 | 136.42, 136.27 | 152.39, 151.93 | 112.090, 112.080 | −0.51 | −0.032 |
| ff_wcs_hot | 1.08 | 202.26, 202.13 | 153.40, 153.15 | 74.298, 74.292 | −0.27 | −0.014 |
| ff_wcs_hot | 1.2 | 198.68, 198.59 | 152.72, 152.68 | 74.993, 75.000 | −0.09 | +0.013 |
| ff_wcs_hot | 1.32 | 195.94, 195.86 | 162.08, 161.63 | 75.642, 75.638 | −0.45 | −0.028 |
| ss_bcs_cold | 1.08 | 230.03, 229.94 | 226.49, 226.42 | 117.594, 117.590 | −0.09 | −0.004 |
| ss_bcs_cold | 1.2 | 212.58, 212.44 | 208.38, 208.27 | 118.780, 118.777 | −0.14 | −0.005 |
| ss_bcs_cold | 1.32 | 201.61, 201.46 | 196.99, 196.85 | 119.721, 119.713 | −0.18 | −0.009 |
| sf | 1.08 | 230.90, 230.73 | 214.94, 214.83 | 93.576, 93.572 | −0.17 | −0.004 |
| sf | 1.2 | 222.16, 221.98 | 209.46, 209.37 | 94.321, 94.316 | −0.17 | −0.005 |
| sf | 1.32 | 215.23, 215.09 | 204.92, 204.82 | 94.939, 94.933 | −0.14 | −0.006 |
| fs | 1.08 | 242.49, 242.34 | 211.91, 211.81 | 88.243, 88.239 | −0.15 | −0.006 |
| fs | 1.2 | 234.32, 234.16 | 211.08, 211.00 | 88.963, 88.961 | −0.16 | −0.005 |
| fs | 1.32 | 228.05, 227.88 | 212.86, 212.75 | 89.569, 89.564 | −0.17 | −0.007 |

No settling time moved by more than 0.51 µs (ff_bcs_hot, 1.32 V, forced case) and no final current by more than 0.032 %, against the 1 µs and 0.1 % allowed. The forced nets were within 0.30 mV of their forced values at every release with either bench.

#### Run times

One run of each bench on the extracted block, before and now, from the decks that signoff wrote for the runs above, run again in ngspice with `rusage all` under `/usr/bin/time`. Each pair ran side by side on one core each, with the machine's load between 8 and 12 on eight cores from other jobs.

| Bench and point | Before, CPU (s) | Before, analysis (s) | Now, CPU (s) | Now, analysis (s) |
|---|---|---|---|---|
| start-up, tt, 1.2 V | 29.98 | 28.71 | 13.27 | 11.94 |
| start-up, ss_wcs_cold, 1.08 V | 30.36 | 28.88 | 11.73 | 10.34 |
| step, tt, 27 °C | 14.45 | 14.04 | 4.71 | 4.19 |
| step, ss_wcs_cold, −40 °C | 14.37 | 13.87 | 8.85 | 8.36 |

The paced start-up run takes 0.39 to 0.44 of its earlier CPU, with 1068 time points against 3227. The step run takes 0.33 at tt and 0.62 at ss_wcs_cold, −40 °C, where the sweep's first point at 0 V goes through gmin stepping, source stepping and the transient op. At this load the earlier benches took 30 s and 14 s, against the 47 s and 27 s that the architecture quotes for them (Later phase, CI on a small machine), so the new times scaled to those would be 18 to 21 s for a start-up run and 9 s for a step run at tt.

## Sizing

`beibias size` (beibias/size.tcl) reads design/bias100n.tcl and the device tables and writes design/bias100n.sizing, design/bias100n.report and design/bias100n.predicted. `make` runs it into build/size, and signoff holds the three committed files equal to the built ones, so CI builds the block from its targets.

| Input | Value | Use |
|---|---|---|
| output band | 60 to 160 nA | its geometric mean, 98 nA, is the centre that the band of predicted output currents is set on |
| core current | 37 nA at tt, 27 °C | R1 in whole rhigh segments |
| CTAT current | 68 nA at tt, 27 °C | R2 in whole rppd segments |
| K | 8 | M2's fingers in parallel |
| output gm/ID | 6.7 per volt at 98 nA, tt, 27 °C | the output stack count |
| summing sinks | sink_ptat of 4 fingers, sink_ctat counted from 24 to 32 | the CTAT weight, for the least predicted spread |
| bias-line diode | counted from 8 to 12 | the centre of the band |
| filter | 15 µs with 20 cmim units | R_f in whole segments |
| fixed | the core's mirrors and cascode, the CTAT stack of 12 and its follower, the compensation of 40 units, the start-up devices | kept from the schematic that simulation chose |

The model solves the block's operating point from the unit tables at every corner and table temperature (−40, 27 and 125 °C). The core's current I2 satisfies VGS1(I2 plus the CTAT copy into n1) = VGS2(I2) + n2·I2·R1, where n2, taken from M2's weak-inversion gm/ID, carries the body effect of M2's raised source. The CTAT current is the stack's VGS at its current (the loop's copy plus the core's copy) over R2. Both are found as one fixed point, and the node voltages that set each lookup's VDS are refined in three passes. The sinks, the line diode and the outputs follow from the two gate voltages. A drain voltage below 0.1 V is looked up at 0.1 V. The resistor segments and the cmim unit of each resistor corner and temperature come from one op and one ac run of a single segment and unit. The noise is the chain prediction of the block noise check (tables and calculator through the simulated gains of the sized netlist), and σ is the kit's formula of `beibias mismatch`.

A negative headroom margin (VDS less 2/(gm/ID) of each judged stack at 1.08 V with the outputs at 0.6 V, at every corner and temperature), a lookup outside a table or a target that no count in its range reaches stops the sizing with a message that names the stack, the bound or the target. tests/cases/size/negative_headroom.tcl holds the outputs up to 0.9 V and stops `beibias size` at the output stack.

### Chosen counts

| Device | Before `beibias size` (simulation) | `beibias size` |
|---|---|---|
| R1 | 26 segments | 26 |
| R2 | 90 segments | 90 |
| sink_ctat | 30 fingers | 27 |
| line_diode | 10 fingers | 9 |
| output | 4 fingers | 4 |
| R_f | 77 segments | 76 |
| C_f | 20 units | 20 |

The predicted band of the new counts is 74.0 to 141.1 nA, a spread of 1.91 and a centre of 102.2 nA. Simulation puts it at 66.5 to 139.8 nA, a spread of 2.10 and a centre of 96.5 nA. The sizing passes the supply, iout, line, noise and mismatch items on the schematic and every check of `make check-block` (figures above).

### Predicted against simulated

Predicted from design/bias100n.report, simulated from `signoff sim signoff/bias100n.toml dc --schematic` and `line --schematic` on this sizing. The output current is the least and greatest over 0.2 and 0.6 V out at the corner's supply, the supply current is at 27 °C and 1.2 V (the supply row), and the line change is the worst over both ends of the output range.

| Corner | Temperature (°C) | Supply (V) | Least output, predicted / simulated (nA) | Greatest output (nA) | Supply current (nA) | Line change (%) |
|---|---|---|---|---|---|---|
| tt | −40 | 1.20 | 94.5 / 90.6 | 94.7 / 90.8 | 251.3 / (not run) | 1.45 / 1.53 |
| tt | 27 | 1.20 | 96.2 / 91.8 | 96.4 / 91.9 | 262.1 / 269.9 | 1.43 / 1.52 |
| tt | 125 | 1.20 | 103.7 / 99.9 | 103.9 / 100.1 | 290.1 / (not run) | 1.70 / 1.88 |
| ss_wcs_cold | −40 | 1.08 | 90.2 / 88.8 | 90.4 / 89.0 | 241.2 / (not run) | 1.66 / 1.66 |
| ss_wcs_cold | 27 | 1.08 | 90.9 / 88.9 | 91.0 / 89.1 | 248.0 / 253.8 | 1.52 / 1.59 |
| ss_wcs_cold | 125 | 1.08 | 94.6 / 93.1 | 94.9 / 93.3 | 266.2 / (not run) | 1.73 / 1.90 |
| ff_bcs_hot | −40 | 1.32 | 101.0 / 95.3 | 101.2 / 95.5 | 269.8 / (not run) | 1.34 / 1.47 |
| ff_bcs_hot | 27 | 1.32 | 105.3 / 96.8 | 105.5 / 96.9 | 288.6 / 299.9 | 1.36 / 1.50 |
| ff_bcs_hot | 125 | 1.32 | 117.8 / 111.9 | 117.9 / 112.1 | 331.9 / (not run) | 1.73 / 1.91 |
| ff_wcs_hot | −40 | 1.08 | 74.2 / 68.5 | 74.4 / 68.7 | 196.7 / (not run) | 1.27 / 1.34 |
| ff_wcs_hot | 27 | 1.08 | 74.0 / 66.5 | 74.2 / 66.7 | 200.6 / 207.2 | 1.16 / 1.34 |
| ff_wcs_hot | 125 | 1.08 | 74.0 / 74.1 | 74.2 / 74.3 | 208.8 / (not run) | 1.52 / 1.88 |
| ss_bcs_cold | −40 | 1.32 | 121.2 / 120.4 | 121.4 / 120.6 | 324.9 / (not run) | 1.82 / 2.01 |
| ss_bcs_cold | 27 | 1.32 | 126.4 / 124.9 | 126.5 / 125.0 | 347.4 / 357.6 | 1.80 / 1.83 |
| ss_bcs_cold | 125 | 1.32 | 140.9 / 139.6 | 141.1 / 139.8 | 400.4 / (not run) | 2.23 / 2.16 |
| sf | −40 | 1.20 | 99.5 / 93.6 | 99.7 / 93.8 | 264.1 / (not run) | 1.52 / 1.55 |
| sf | 27 | 1.20 | 101.5 / 94.2 | 101.7 / 94.3 | 275.7 / 283.3 | 1.42 / 1.50 |
| sf | 125 | 1.20 | 109.3 / 100.5 | 109.5 / 100.7 | 305.3 / (not run) | 1.67 / 1.81 |
| fs | −40 | 1.20 | 89.6 / 87.5 | 89.8 / 87.6 | 238.9 / (not run) | 1.48 / 1.53 |
| fs | 27 | 1.20 | 91.1 / 88.9 | 91.3 / 89.0 | 248.8 / 256.8 | 1.40 / 1.54 |
| fs | 125 | 1.20 | 97.0 / 99.2 | 97.1 / 99.3 | 273.3 / (not run) | 1.74 / 1.96 |

| Figure | Predicted over simulated | Farthest from 1 |
|---|---|---|
| output current, 21 conditions | 0.978 to 1.112 | 1.112 at ff_wcs_hot, 27 °C |
| supply current, 7 corners | 0.962 to 0.977 | 0.962 at ff_bcs_hot |
| line change, 21 conditions | 0.807 to 1.033 | 0.807 at ff_wcs_hot, 125 °C |
| output noise, tt | 0.949 | |
| σ of the output pair, tt | 0.965 | |

The model reads the output current high at all but two conditions, by up to 11 % at ff_wcs_hot, 27 °C, and the supply low by 2 to 4 %, and it reads the line change low by up to 19 %. We have not traced either further.

### Predictions held against the benches

`beibias compare` (in `make test`) holds the figures of design/bias100n.predicted at tt, 27 °C against signoff's values.csv, and tests/size.test holds the same figures, the DC ones computed afresh from the tables, against tests/fixtures/size/values.csv. A figure outside its factor either way fails (design review, finding R10).

| Figure at tt, 27 °C | Predicted | Simulated | Ratio | Factor |
|---|---|---|---|---|
| output at 0.2 V out | 96.37 nA | 91.94 nA | 1.048 | 1.1 |
| output at 0.6 V out | 96.23 nA | 91.80 nA | 1.048 | 1.1 |
| supply current | 262.1 nA | 269.9 nA | 0.971 | 1.1 |
| line change | 1.428 % | 1.516 % | 0.942 | 1.5 |
| output noise | 0.0531 % | 0.0560 % | 0.949 | 1.3 |
| σ of the output pair | 0.459 % | 0.476 % (0.511 % with the push of three fingers) | 0.965 (0.898) | 1.3 |

The simulated column is from the signoff sim runs above (mc with 40 samples). A planted prediction twice the bench fails each factor, and so does a missing bench value.

## Monte Carlo

benches/mc.sp holds the eight outputs at 0.4 V, takes op, and prints pair_mismatch_pct, the difference of outputs 1 and 8 over their mean in percent, signed, once a sample. It also prints pair_mean_na, which no row judges, to show that each sample has started. signoff runs the mismatch row's samples at tt only, since a row with samples and no corners of its own runs at the typical corner, and there op converges by source stepping. A copy of the bench that took its point from a supply ramp, as the dc bench does, gave the same 40-sample σ to 1e-6 % (short run outside CI). signoff gives sample k the ngspice seed k, so its 40 samples are seeds 1 to 40, and `make characterise` runs seeds 1 to 300, of which the first 40 are the same samples. The kit draws mismatch instance by instance, so the third finger of startup_push, which comes before the outputs in the netlist, changed every later draw and moved the 40-sample σ from 0.476 % to 0.511 %; the 300-sample run has not been repeated on that netlist.

| Figure | Samples (seeds) | σ of pair_mismatch_pct | Run |
|---|---|---|---|
| kit's formula | | 0.459 % | `beibias mismatch`, from the sizing and the unit tables |
| mismatch/schematic, this sizing | 40 (1 to 40) | 0.511 % | `signoff run signoff/bias100n.toml` in the clean-clone CI of commit e066185 |
| mismatch/schematic, this sizing with a push of two fingers | 40 (1 to 40) | 0.476 % | `signoff sim signoff/bias100n.toml mc --schematic --samples 40 -j 2` |
| mismatch/schematic, the sizing before `beibias size` | 40 (1 to 40) | 0.403 % | `signoff run signoff/bias100n.toml` in the clean-clone CI of commit 5b7f845 |
| `make characterise`, this sizing with a push of two fingers | 300 (1 to 300) | 0.468 % | `signoff sim signoff/bias100n.toml mc --schematic --samples 300 -j 3` |
| `make characterise`, the sizing before `beibias size` | 300 (1 to 300) | 0.451 % | `signoff sim signoff/bias100n.toml mc --schematic --samples 300 -j 2` |

The 300 samples stay within the 0.7 % of the budget (design review, finding R8), and `make characterise` fails above it. On this sizing their mean current ranged from 86.8 to 98.3 nA and the mean of pair_mismatch_pct was −0.012 %. On the sizing before `beibias size` the mean current ranged from 88.7 to 100.8 nA and the mean of pair_mismatch_pct was 0.018 %. Taken 40 consecutive seeds at a time, the σ ranged from 0.403 to 0.542 %.

### The kit's formula

The kit draws, once for each instance, a threshold shift of σ 2.2 mV·µm/√(W·L) and a mobility factor of σ 0.33 %·µm/√(W·L) for a PMOS, and it adds 4 nm to W and 2 nm to L with no area scaling. beibias reads the four values from the kit's mismatch parameters. For a finger of 1 µm by 10 µm they are 0.696 mV, 0.104 %, 0.4 % of W and 0.02 % of L.

A series stack carries the current of its mean finger conductance, so the mobility, width and length variances of an output fall by the finger count. A threshold shift of one finger acts with a share equal to the drop of inversion charge across that finger. The shares are equal in weak inversion and grow towards the drain in strong inversion, so the threshold variance exceeds that of a single device of four times the area by the stack factor, the finger count times the sum of the squared shares. beibias takes the output stack's gm/ID of 6.52 at 100 nA and its weak-inversion gm/ID of 31.9 from the unit table (tt, 27 °C, 0.8 V across the stack), and finds shares of 0.149, 0.176, 0.228 and 0.447 from the source finger up, a stack factor of 1.22. The probe benches/probes/stack_shares.sp lowers one finger's gate by 1 mV at a time and gives 0.143, 0.173, 0.228 and 0.455, a factor of 1.24 (`make probes`).

| Term of one output | σ (%) |
|---|---|
| threshold, gm/ID times σVT | 0.250 |
| mobility | 0.052 |
| width, 4 nm | 0.200 |
| length, 2 nm | 0.010 |
| all | 0.325 |

The bias line is common to all outputs, so only the two output devices differ, and the pair's σ is √2 times that of one output, 0.459 %. The width term is 38 % of the variance.

`beibias mismatch` (in `make test`) reads the σ of the 40 samples from the item mismatch of report.json (the extracted block since the layout exists) and fails when it is more than 25 % from the formula. A σ from 40 samples has a standard error of 11.3 %, and 25 % is 2.2 of those. On the sizing before `beibias size` the 40 samples gave 0.877 of the formula and the 300 samples 0.981, and on this sizing the 40 samples give 1.036 and the 300 samples 1.019. The outputs are the same stacks of four fingers in both, so the formula is the same.

## Crossing study

The corners of the specification pair each process with one resistor and capacitor corner and one supply. The crossing study runs the dc bench once more, outside CI, at every process (tt, ss, ff, sf, fs) against every resistor and every capacitor corner (typ, bcs, wcs), at −40 and 125 °C, at 1.08 and 1.32 V and with the outputs held at 0.2 and 0.6 V. That is 360 runs, and every output of every run is held to the 60 to 160 nA of the iout row. `make crossings` runs `beibias crossings` (beibias/crossings.tcl), which writes build/crossings/crossings.csv, one line a point and output, and build/crossings/report.md, one row a crossing of process, resistor and capacitor corner. It fails when any output is outside the band and names the worst point.

The figures below are from `tclsh beibias/beibias crossings --workers 6` on the sizing with the start-up push of three fingers, which ran the 360 decks in 506 s on six workers of a loaded machine. No output missed the band at any point. The first run, on commit 36353f8 with the push of two fingers, gave the same verdict. Its least currents at −40 °C differed from these by up to 0.9 % at four crossings, although the push is off at the operating point, which is the step dependence of the dc bench's end point at the cold corners (Simulation notes).

- The capacitor corner moves no output by more than 0.001 %, as expected of a DC bench, so the table gives one row for the three capacitor corners of each process and resistor corner.
- In every crossing the least output is at −40 °C, 1.08 V and 0.6 V out, and the greatest at 125 °C, 1.32 V and 0.2 V out. The eight outputs of a run agree to the printed digits.
- The resistor corner sets most of the spread, since both the PTAT current (R1, rhigh) and the CTAT current (R2, rppd) scale with it. Against typ at the same point, wcs lowers the outputs by 12 to 16 % and bcs raises them by 17 to 25 %.

| Process | Resistors | Least output (nA) | Greatest output (nA) | Failing points |
|---|---|---|---|---|
| tt | typ | 89.86 | 100.90 | 0 of 24 |
| tt | bcs | 106.33 | 125.65 | 0 of 24 |
| tt | wcs | 78.33 | 84.71 | 0 of 24 |
| ss | typ | 100.52 | 112.84 | 0 of 24 |
| ss | bcs | 117.45 | 139.79 | 0 of 24 |
| ss | wcs | 88.12 | 95.04 | 0 of 24 |
| ff | typ | 79.14 | 89.95 | 0 of 24 |
| ff | bcs | 93.95 | 112.06 | 0 of 24 |
| ff | wcs | 68.54 | 75.61 | 0 of 24 |
| sf | typ | 92.84 | 101.48 | 0 of 24 |
| sf | bcs | 109.17 | 126.25 | 0 of 24 |
| sf | wcs | 80.97 | 85.18 | 0 of 24 |
| fs | typ | 86.72 | 100.20 | 0 of 24 |
| fs | bcs | 102.21 | 124.76 | 0 of 24 |
| fs | wcs | 75.55 | 84.20 | 0 of 24 |

The least output of the study is 68.54 nA at ff, wcs, −40 °C, 1.08 V and 0.6 V out, 14.2 % above the lower limit. The greatest is 139.79 nA at ss, bcs, 125 °C, 1.32 V and 0.2 V out, 12.6 % below the upper limit. The worst point, the one nearest a limit as a ratio, is the least one, at 1.142 times the lower limit, while the upper limit is 1.145 times the greatest.

Note that the ends of the temperature range do not bound the output at ff with wcs resistors. There the current falls from 68.5 nA at −40 °C to 66.5 nA at 27 °C and rises to 74.1 nA at 125 °C (Predicted against simulated, above), so the least output found so far is at 27 °C and outside this study. signoff's iout row holds that point at the ff_wcs_hot corner, which also runs 0, 27 and 85 °C, and the capacitor corner does not change it.

## Simulation notes

- op does not converge at the cold slow corners: Newton, gmin stepping and source stepping fail, and ngspice's transient op of 10 µs ends before the block has started. The dc and line benches and our own op runs therefore take the operating point at the end of a dc sweep of the supply from 0 V. While the sweep is below vout, each output is held at the supply by a behavioural source in the bench, so that no output drain is forward biased into its well. No bench sets a .nodeset or an .ic. The step bench holds its labelled nets at the end of the sweep through bench switches during its transient's op, because ngspice starts that op afresh (Compensation). The sweep's first point, at 0 V, is itself found only by ngspice's transient fallback at the cold slow corners (the same happens with the supply source set to 0 V), and signoff notes this for the dc and line benches; every later point is a Newton solution from the one before.
- The loop-gain runs need an op for the ac analysis, and the ringing run one for its transient. They take a .nodeset from the nets run's supply ramp at their own corner and temperature, and fail when the op's output current differs from that ramp's by more than 2 %. Before commit a347c1d each ran a ramp of its own for this, and dropping it moved no figure of the block check's report. The ringing run's step is held to 0.1 µs. These runs are our check of the loop, not signoff benches. With the sizing before `beibias size`, the ringing started from the op found from scratch gave 4.9 % overshoot (64.7°) in the CI of 82aab7c, and from the nodeset 5.6 % (63.9°). We have not found which start is nearer to the settled loop.
- In short runs outside CI at ss_wcs_cold, −40 °C, the end of the ramp depended on its step by about 1 %: 91.08 nA with steps of 10 mV and 90.20 nA with 20 mV. The core's nets agree to 0.1 mV; the difference is in pf, which is fed only through the segments of R_f (77 in that sizing) and carries the outputs' gate leakage (pf sits 1.8 to 2.4 mV above pb). We have not found its cause. The benches use 10 mV steps for dc and 20 mV for line.
- At ss_wcs_cold, 1.08 V and 0.4 V out, the dc bench ended at 88.23 nA with the default tolerances, but in the zero-current state (below 0.001 nA) with reltol of 1e-4 or 1e-5 (short runs outside CI). The block therefore has a zero-current solution in DC at that corner, because the start-up branch acts from the supply ramp (Start-up), so a DC sweep is no proof of start-up. The start-up bench is.
- Every run prints many warnings of the kit's R3 resistor model that a voltage exceeds vmax.
- A Newton iterate that leaves the range of the OSDI models (PSP103 and R3) ends a transient, because ngspice starts every shorter retry from that iterate (Start-up bench, Time step). The start-up of both loops is where a long step runs into this.
