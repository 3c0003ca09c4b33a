# Device noise prediction and its check

beibias predicts the drain-current noise of a device from the per-corner tables (doc/tables.md) and holds the prediction against a direct ngspice .noise run of the same device at the same size and bias. The device is either one transistor of W and L or a series stack of leaf fingers counted as one device.

## Prediction

At the case's corner, temperature and drain voltage, the lookup gives gm/ID, the flicker term per unit gate area F (Kf/Cox in V²·µm²/Hz), the slope α and the thermal factor γ. With gm = gm/ID · ID the predicted density is

S_id(f) = gm² · F / (W·L·n) / f^α + 4kTγ·gm

where n is the number of fingers in a stack (1 for a single device) and T is the table's temperature. The white term is the calculator's drain noise, and the rms value over a band is the calculator's band integral, x_w·√(fc^α·I + fH − fL), with I = ln(fH/fL) for α of 1. The gate area W·L·n is a term of the predictor alone (`beibias::predict::gate_area`). The table builder divides by the swept area once, in its own code, so an error in one of the two cannot cancel in the other.

| Leaf finger | W | L | Gate area |
|---|---|---|---|
| NMOS | 2 µm | 5 µm | 10 µm² |
| PMOS | 1 µm | 10 µm | 10 µm² |

A case gives the bias as ID, or as gm/ID. For gm/ID the predictor finds ID/W on the strong side of the gm/ID peak by bisection in log ID/W (`beibias::tables::idw_at_gm_id`), and a gm/ID above the peak or below the top of the table stops with the bound. A spot frequency or band edge above the fitted band of the table (fit_hz) is refused, because the inner nodes of a stack lift the spectrum there.

## Direct run

Each case gets a deck of its own under build/noise_check, run by one ngspice process with one thread. The device or stack sits as in the sweeps, with source and bulk at 0 V and the drain current through a 0 V meter that a CCVS senses. The deck finds the gate voltage for the predicted current by 60 bisection steps of `op` over −0.3 V to 1.2 V, and the check refuses a run whose current is off by more than 10⁻⁴. `beibias predict` runs the same search, without the noise run, for the `vgs` that it prints. `.noise` then runs from 1 Hz to 10 kHz at 20 points a decade. The spot values are the first and last points of the spectrum, and the band value is ngspice's onoise_total, which integrates the points as log-log segments. We integrated the 81 points of a trial deck of the case nmos_tt_weak_short (the same device, bias and sweep) by the same rule in Python and got 6.6134 pA against 6.6129 pA from ngspice.

## Judgement

The ratio is predicted over simulated noise current, as root density or rms. A case passes when all three ratios (1 Hz, 10 kHz, 1 Hz to 10 kHz) lie within a factor of 1.3 either way. Note that 1.3 in current is 1.69 in power. A case outside the factor fails `make check-noise` unless it is listed as `misses:noise_devices/NAME` in signoff/pending, and a listed case that passes also fails, so that its row is dropped.

## Cases

The 28 cases of tests/cases/noise_devices lie off the table grid in L, W or current. Twenty of them are off it in drain voltage too, while five sit at 0.3 V and three at 0.6 V. We wrote the first 21 and the last two. The five before those two come from a probe of 64 further cases run outside the repository (all three misses of the probe, and two of its worst cases that passed).

| Case | Device | Corner, temperature | VDS | Geometry | Bias |
|---|---|---|---|---|---|
| nmos_tt_weak_short | NMOS | tt, 27 °C | 0.45 V | W 2, L 0.35 µm | 5 nA |
| nmos_tt_moderate_long | NMOS | tt, 27 °C | 0.8 V | W 1.5, L 3 µm | 300 nA |
| nmos_ss_strong_short | NMOS | ss, 27 °C | 0.9 V | W 1, L 0.18 µm | 20 µA |
| nmos_ff_weak_long | NMOS | ff, 27 °C | 0.3 V | W 4, L 6 µm | 20 nA |
| nmos_tt_hot_long | NMOS | tt, 125 °C | 0.5 V | W 2, L 1.5 µm | 100 nA |
| nmos_ss_cold_short | NMOS | ss, −40 °C | 0.7 V | W 3, L 0.6 µm | 1 µA |
| nmos_ff_moderate_near | NMOS | ff, 27 °C | 0.55 V | W 1, L 1.2 µm | 150 nA |
| pmos_tt_weak_short | PMOS | tt, 27 °C | 0.35 V | W 2, L 0.4 µm | 3 nA |
| pmos_tt_moderate_long | PMOS | tt, 27 °C | 0.7 V | W 1, L 5 µm | 100 nA |
| pmos_ff_strong_short | PMOS | ff, 27 °C | 0.9 V | W 2, L 0.3 µm | 20 µA |
| pmos_ss_moderate_long | PMOS | ss, 27 °C | 0.5 V | W 1.5, L 2.5 µm | 50 nA |
| pmos_tt_cold_near | PMOS | tt, −40 °C | 0.6 V | W 1, L 1.2 µm | 40 nA |
| nmos_tt_stack3_gm_id8 | NMOS | tt, 27 °C | 0.5 V | 3 fingers | gm/ID 8 |
| nmos_tt_stack5_gm_id8 | NMOS | tt, 125 °C | 0.45 V | 5 fingers | gm/ID 8 |
| nmos_ss_stack5_gm_id5 | NMOS | ss, 27 °C | 0.8 V | 5 fingers | gm/ID 5 |
| nmos_ff_stack3_gm_id5 | NMOS | ff, 27 °C | 0.7 V | 3 fingers | gm/ID 5 |
| pmos_tt_stack3_gm_id8 | PMOS | tt, 27 °C | 0.45 V | 3 fingers | gm/ID 8 |
| pmos_ff_stack5_gm_id8 | PMOS | ff, 27 °C | 0.55 V | 5 fingers | gm/ID 8 |
| pmos_ss_stack5_gm_id5 | PMOS | ss, 27 °C | 0.9 V | 5 fingers | gm/ID 5 |
| pmos_tt_stack3_gm_id5 | PMOS | tt, −40 °C | 0.75 V | 3 fingers | gm/ID 5 |
| pmos_tt_stack4_100n | PMOS | tt, 27 °C | 0.3 V | 4 fingers | 100 nA |
| nmos_ss_cold_long_gm_id5 | NMOS | ss, −40 °C | 0.3 V | W 1, L 8.5 µm | gm/ID 5 |
| nmos_fs_cold_narrow_gm_id8 | NMOS | fs, −40 °C | 0.3 V | W 0.15, L 0.13 µm | gm/ID 8 |
| pmos_fs_cold_narrow_gm_id8 | PMOS | fs, −40 °C | 0.3 V | W 0.15, L 0.13 µm | gm/ID 8 |
| pmos_tt_narrow_gm_id8 | PMOS | tt, 27 °C | 0.6 V | W 0.15, L 0.13 µm | gm/ID 8 |
| pmos_tt_narrow_gm_id20 | PMOS | tt, 27 °C | 0.6 V | W 0.15, L 0.13 µm | gm/ID 20 |
| nmos_ss_cold_long_gm_id5_knee | NMOS | ss, −40 °C | 0.25 V | W 1, L 8.5 µm | gm/ID 5 |
| pmos_tt_stack4_100n_knee | PMOS | tt, 27 °C | 0.25 V | 4 fingers | 100 nA |

## Results

The table below was printed by `make check-noise` in the clean-clone CI run of commit ebfc449 (build/noise_check/report.md). Noise is in A/√Hz at the spots and in A rms over the band.

| case | ID (A) | gm/ID (1/V) | 1 Hz predicted | 1 Hz simulated | ratio | 10 kHz predicted | 10 kHz simulated | ratio | 1 Hz to 10 kHz predicted | simulated | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nmos_ff_moderate_near | 1.5e-07 | 26.6 | 4.273e-11 | 4.27e-11 | 1.001 | 4.749e-13 | 4.749e-13 | 1.000 | 1.313e-10 | 1.312e-10 | 1.000 |
| nmos_ff_stack3_gm_id5 | 3.791e-06 | 5 | 6.158e-11 | 6.154e-11 | 1.001 | 7.864e-13 | 7.862e-13 | 1.000 | 1.932e-10 | 1.93e-10 | 1.001 |
| nmos_ff_weak_long | 2e-08 | 30.8 | 1.655e-12 | 1.655e-12 | 1.000 | 8.05e-14 | 8.039e-14 | 1.001 | 9.338e-12 | 9.33e-12 | 1.001 |
| nmos_fs_cold_narrow_gm_id8 | 5.615e-06 | 8 | 2.673e-09 | 3.448e-09 | 0.775 | 2.674e-11 | 3.449e-11 | 0.775 | 8.113e-09 | 1.046e-08 | 0.775 |
| nmos_ss_cold_long_gm_id5 | 3.146e-06 | 5 | 8.259e-11 | 9.875e-11 | 0.836 | 9.512e-13 | 1.08e-12 | 0.881 | 2.55e-10 | 3.028e-10 | 0.842 |
| nmos_ss_cold_short | 1e-06 | 32.4 | 2.314e-10 | 2.291e-10 | 1.010 | 2.373e-12 | 2.352e-12 | 1.009 | 7.041e-10 | 6.973e-10 | 1.010 |
| nmos_ss_stack5_gm_id5 | 2.153e-06 | 5 | 2.92e-11 | 2.917e-11 | 1.001 | 4.691e-13 | 4.687e-13 | 1.001 | 9.59e-11 | 9.582e-11 | 1.001 |
| nmos_ss_strong_short | 2e-05 | 9.61 | 5.712e-09 | 5.812e-09 | 0.983 | 5.714e-11 | 5.814e-11 | 0.983 | 1.734e-08 | 1.764e-08 | 0.983 |
| nmos_tt_hot_long | 1e-07 | 21.9 | 1.818e-11 | 1.802e-11 | 1.009 | 2.524e-13 | 2.513e-13 | 1.004 | 5.789e-11 | 5.743e-11 | 1.008 |
| nmos_tt_moderate_long | 3e-07 | 21.1 | 4.021e-11 | 4.025e-11 | 0.999 | 4.865e-13 | 4.874e-13 | 0.998 | 1.251e-10 | 1.252e-10 | 0.999 |
| nmos_tt_stack3_gm_id8 | 1.248e-06 | 8 | 3.059e-11 | 3.15e-11 | 0.971 | 4.698e-13 | 4.732e-13 | 0.993 | 9.945e-11 | 1.019e-10 | 0.976 |
| nmos_tt_stack5_gm_id8 | 3.632e-07 | 8 | 7.936e-12 | 8.252e-12 | 0.962 | 2.376e-13 | 2.348e-13 | 1.012 | 3.287e-11 | 3.331e-11 | 0.987 |
| nmos_tt_weak_short | 5e-09 | 30.4 | 1.824e-12 | 1.763e-12 | 1.034 | 4.303e-14 | 4.269e-14 | 1.008 | 6.767e-12 | 6.613e-12 | 1.023 |
| pmos_ff_stack5_gm_id8 | 5.128e-08 | 8 | 1.679e-12 | 1.698e-12 | 0.989 | 1.008e-13 | 1.002e-13 | 1.006 | 1.116e-11 | 1.113e-11 | 1.003 |
| pmos_ff_strong_short | 2e-05 | 7.28 | 5.185e-09 | 5.019e-09 | 1.033 | 5.188e-11 | 5.022e-11 | 1.033 | 1.574e-08 | 1.523e-08 | 1.033 |
| pmos_fs_cold_narrow_gm_id8 | 2.499e-06 | 8 | 3.622e-09 | 5.649e-09 | 0.641 | 3.622e-11 | 5.649e-11 | 0.641 | 1.099e-08 | 1.714e-08 | 0.641 |
| pmos_ss_moderate_long | 5e-08 | 24.8 | 1.558e-11 | 1.543e-11 | 1.010 | 2.231e-13 | 2.22e-13 | 1.005 | 4.989e-11 | 4.947e-11 | 1.009 |
| pmos_ss_stack5_gm_id5 | 1.369e-07 | 5 | 3.567e-12 | 3.566e-12 | 1.000 | 1.337e-13 | 1.336e-13 | 1.001 | 1.682e-11 | 1.681e-11 | 1.001 |
| pmos_tt_cold_near | 4e-08 | 34.3 | 2.482e-11 | 2.492e-11 | 0.996 | 2.873e-13 | 2.884e-13 | 0.996 | 7.669e-11 | 7.701e-11 | 0.996 |
| pmos_tt_moderate_long | 1e-07 | 15.4 | 1.71e-11 | 1.702e-11 | 1.005 | 2.531e-13 | 2.524e-13 | 1.003 | 5.514e-11 | 5.492e-11 | 1.004 |
| pmos_tt_narrow_gm_id20 | 1.746e-07 | 20 | 5.885e-10 | 7.923e-10 | 0.743 | 5.89e-12 | 7.928e-12 | 0.743 | 1.786e-09 | 2.405e-09 | 0.743 |
| pmos_tt_narrow_gm_id8 | 2.692e-06 | 8 | 4.389e-09 | 6.084e-09 | 0.721 | 4.389e-11 | 6.085e-11 | 0.721 | 1.332e-08 | 1.847e-08 | 0.721 |
| pmos_tt_stack3_gm_id5 | 2.96e-07 | 5 | 8.702e-12 | 8.701e-12 | 1.000 | 1.892e-13 | 1.891e-13 | 1.000 | 3.129e-11 | 3.129e-11 | 1.000 |
| pmos_tt_stack3_gm_id8 | 8.016e-08 | 8 | 3.429e-12 | 3.53e-12 | 0.971 | 1.303e-13 | 1.293e-13 | 1.007 | 1.631e-11 | 1.641e-11 | 0.994 |
| pmos_tt_stack4_100n | 1e-07 | 5.51 | 2.873e-12 | 3.257e-12 | 0.882 | 1.354e-13 | 1.292e-13 | 1.049 | 1.584e-11 | 1.593e-11 | 0.994 |
| pmos_tt_weak_short | 3e-09 | 30.1 | 2.383e-12 | 2.384e-12 | 1.000 | 4.809e-14 | 4.823e-14 | 0.997 | 8.351e-12 | 8.362e-12 | 0.999 |

Three cases miss, all of them PMOS of W 0.15 µm at L 0.13 µm, with ratios of 0.641 to 0.743 that hardly change with frequency. The general tables hold W 1 µm only, and the predictor scales the current and the gate area with the drawn W. Both spots of these cases are pure flicker noise (their corners lie above 10 MHz), so the miss lies in gm²·F over the gate area. At gm/ID 20 the simulated VSG is within 2 mV of the table's (0.428 V against 0.426 V), which leaves about 1.8 times the flicker power per unit drawn area of a 1 µm device. At gm/ID 8 the narrow PMOS also needs 40 to 44 mV less VSG at the same ID/W (0.600 V against 0.640 V at tt, 0.677 V against 0.721 V at fs and −40 °C). At the fs, −40 °C point the probe found 0.908 at W 0.3 µm, 0.936 at W 0.5 µm and 0.954 at W 1 µm. The three cases are listed under misses: in signoff/pending. The NMOS of the same size stays inside at 0.775. Tables at more widths would mend this. The block's leaf fingers are 1 µm and 2 µm wide.

Since the sweep grid holds drains of 0.3 and 0.4 V, the five cases at 0.3 V sit on the grid in drain voltage. In the clean-clone CI of commit 73fd7da nmos_ss_cold_long_gm_id5 and pmos_tt_stack4_100n gave 1.000, and the narrow cases at fs, −40 °C gave 0.823 (NMOS) and 0.673 (PMOS). Two cases at 0.25 V were added to keep the knee between drains in the check, nmos_ss_cold_long_gm_id5_knee (0.973 at 1 Hz) and pmos_tt_stack4_100n_knee (0.980), in a short run of `beibias check-noise` on those two. The rest of this section describes the table above, from the grid of 0.2, 0.6 and 1.0 V.

Of the cases at W of 1 µm or more, the worst ratio is 0.836, at 1 Hz for the NMOS of L 8.5 µm at gm/ID 5 and VDS 0.3 V. The next is 0.882, for four PMOS fingers at 100 nA and VDS 0.3 V. The lookup interpolates both in a straight line between the blocks at 0.2 V and 0.6 V, and at 0.3 V both run near the edge of saturation (VDS against 2/(gm/ID) of 0.4 V or less). In the probe, the block's own bias (stacks of 1, 2 and 4 leaf fingers at 100 nA over corners) gave 0.911 to 1.097.

## The planted W/L fault

tests/faults/flicker_wl.patch writes W/L in the predictor's gate area where W·L belongs, which changes the flicker power by L² for a single device and by the finger's L² for a stack. signoff's faults check applies it to a copy and runs `make check-noise`, which must fail with "outside a factor of 1.3". In the same CI run it failed 21 of the 26 cases. The three listed misses were outside as well and were reported apart, and the two cases at L 1.2 µm stayed inside. The ratios in the copy were as follows.

| Case | W·L over W/L | 1 Hz | 10 kHz | 1 Hz to 10 kHz |
|---|---|---|---|---|
| nmos_ff_moderate_near | 1.44 | 1.201 | 1.165 | 1.196 |
| pmos_tt_cold_near | 1.44 | 1.195 | 1.148 | 1.188 |
| nmos_tt_hot_long | 2.25 | 1.513 | 1.289 | 1.473 |
| nmos_ss_cold_short | 0.36 | 0.606 | 0.631 | 0.609 |
| pmos_ss_moderate_long | 6.25 | 2.524 | 1.896 | 2.410 |
| nmos_tt_moderate_long | 9 | 2.997 | 2.538 | 2.932 |
| pmos_tt_weak_short | 0.16 | 0.400 | 0.888 | 0.608 |
| nmos_tt_weak_short | 0.1225 | 0.363 | 0.925 | 0.658 |
| pmos_ff_strong_short | 0.09 | 0.310 | 0.312 | 0.310 |
| nmos_ss_strong_short | 0.0324 | 0.177 | 0.179 | 0.177 |
| nmos_ff_weak_long | 36 | 5.993 | 1.575 | 3.333 |
| pmos_tt_moderate_long | 25 | 5.022 | 3.467 | 4.737 |
| NMOS stacks (4 cases) | 25 | 4.806 to 5.005 | 1.938 to 3.965 | 3.672 to 4.846 |
| PMOS stacks (5 cases) | 100 | 8.810 to 10.000 | 1.939 to 4.685 | 4.647 to 8.456 |
| nmos_ss_cold_long_gm_id5 | 72.25 | 7.109 | 6.516 | 7.036 |
| nmos_fs_cold_narrow_gm_id8 | 0.0169 | 0.101 | 0.103 | 0.101 |
| pmos_fs_cold_narrow_gm_id8 (listed miss) | 0.0169 | 0.083 | 0.084 | 0.083 |
| pmos_tt_narrow_gm_id8 (listed miss) | 0.0169 | 0.094 | 0.094 | 0.094 |
| pmos_tt_narrow_gm_id20 (listed miss) | 0.0169 | 0.097 | 0.102 | 0.097 |

Every case whose W·L and W/L differ by a factor of more than 2 leaves the factor at 1 Hz, where flicker noise dominates. The two cases at L 1.2 µm stay inside, since the swap changes their flicker power by only 1.44. At 10 kHz the thermal term dilutes the error, so for nmos_tt_hot_long (L 1.5 µm) only the 1 Hz and band ratios are outside.

## The block

`make check-noise` also runs `beibias block-noise`, which holds the prediction against ngspice's own breakdown of the block's output noise. The block's netlist runs at tt, 27 °C and 1.2 V with output 1 at 0.4 V, its current sensed by a CCVS on the 0 V source that holds it. After op, `noise v(sense) vdd dec 20 1 10k 1` writes the contribution of every noise source of every device to the output at every point (a points-per-summary argument of 1). A group is a transistor or resistor of the sizing, a series stack counting as one device and its parallel branches adding in power. Of the eight outputs only output 1 is a group, and the other seven and the capacitors are left out (1.03 % of the output power).

For each group a second run injects a unit ac current across the whole group, from its top drain to its bottom source, and reads the current at output 1. Its op goes straight to source stepping (`.option noopiter gminsteps=0`), because gmin stepping fails first at tt. This took the block noise check from 136 s to 32 s of CPU with the same report (doc/ci.md). The group's contributions divided by that squared gain are its drain-current density as ngspice has it. For a transistor only the channel sources count (flicker, idid and ididedge of the PSP model), because the tables hold the drain current noise of the channel. A resistor takes all of its sources.

The prediction of a transistor group is the table prediction at the group's ID and VDS from the noise run's op, a stack as its finger count in the unit tables. A resistor is predicted by the calculator's thermal noise 4kT/R at 27 °C, with R from the segment values at tt (65.08 kΩ for rhigh and 50.92 kΩ for rppd, from benches/probes/leaf_units.sp). The judgement per group is that of the device cases, three ratios within a factor of 1.3. The chain prediction is the sum of the predicted densities through the simulated squared gains, integrated from 1 Hz to 10 kHz, against ngspice's onoise_total. It must lie within a factor of 1.3 as well.

| Device | ID (A) | VDS (V) | gm/ID (1/V) | 1 Hz | 10 kHz | 1 Hz to 10 kHz | |
|---|---|---|---|---|---|---|---|
| core_pmos_diode | 1.984e-08 | 0.371 | 20.4 | 1.000 | 1.140 | 1.071 | within |
| core_pmos_copy | 2.002e-08 | 1.029 | 20.5 | 1.000 | 1.140 | 1.070 | within |
| core_nmos_diode | 4.434e-08 | 0.171 | 28.2 | 0.999 | 1.148 | 1.049 | within |
| core_nmos_wide | 4.961e-09 | 0.351 | 31.4 | 1.001 | 1.194 | 1.151 | within |
| core_cascode | 4.961e-09 | 0.411 | 31.4 | 1.010 | 1.194 | 1.155 | within |
| core_resistor | - | 0.067 | - | 0.708 | 1.000 | 0.999 | outside |
| ctat_stack | 7.377e-08 | 0.565 | 14.5 | 1.001 | 1.006 | 1.003 | within |
| ctat_follower | 6.851e-08 | 0.486 | 24.3 | 0.990 | 1.049 | 1.017 | within |
| ctat_resistor | - | 0.313 | - | 0.963 | 0.999 | 1.000 | within |
| ctat_pmos_diode | 3.424e-08 | 0.400 | 17.4 | 1.001 | 1.124 | 1.053 | within |
| ctat_pmos_copy | 3.439e-08 | 0.635 | 17.4 | 1.001 | 1.124 | 1.053 | within |
| ctat_core_copy | 4.994e-09 | 0.635 | 20.5 | 1.000 | 1.010 | 1.014 | within |
| core_ctat_copy | 4.309e-09 | 1.029 | 17.4 | 0.998 | 1.013 | 1.009 | within |
| startup_sense | 4.48e-11 | 0.001 | - | - | - | - | no prediction: lookup outside the table in sg13_lv_pmos tt 27 C: vds 0.000603625 is below the least vds 0.1 |
| startup_sink | 7.257e-17 | 0.781 | - | - | - | - | no prediction: lookup outside the table in sg13_lv_nmos tt 27 C, stack 1, vds 0.6: ID/W 3.62846e-17 A/um is below the least 5.9208e-13 A/um |
| startup_pull | 1.597e-19 | 0.658 | - | - | - | - | no prediction: lookup outside the table in sg13_lv_pmos tt 27 C, stack 1, vds 0.6: ID/W 1.5968e-19 A/um is below the least 5.94099e-13 A/um |
| startup_push | 1.405e-13 | 0.635 | - | - | - | - | no prediction: lookup outside the table in sg13_lv_pmos tt 27 C, stack 2, vds 0.6: ID/W 1.40531e-13 A/um is below the least 1.8406e-12 A/um |
| sink_ptat | 1.114e-08 | 0.576 | 28.5 | 1.000 | 1.016 | 1.014 | within |
| sink_ctat | 3.243e-08 | 0.576 | 14.6 | 1.002 | 0.980 | 0.994 | within |
| line_diode | 4.202e-08 | 0.624 | 6.72 | 1.009 | 1.005 | 1.006 | within |
| filter_resistor | - | 0.004 | - | 1.000 | 1.000 | 1.000 | within |
| output1 | 9.189e-08 | 0.800 | 6.79 | 0.999 | 1.024 | 1.013 | within |

The figures are from `tclsh beibias/beibias block-noise --workers 4` on the sizing of `beibias size` and the tables of this change's sweep grid (64.1 s). Output 1 carries 91.88 nA with 51.45 pA rms from 1 Hz to 10 kHz (0.0560 %), and the chain predicts 51.15 pA, a ratio of 0.994. All devices that have a prediction lie within 0.98 to 1.2 except R1 (core_resistor), whose 1 Hz ratio is 0.708. The kit's rhigh model gives its body a 1/f source, and the calculator has thermal noise only. Five groups miss and are listed under misses: in signoff/pending.

- core_resistor, for the 1/f noise above.
- startup_sense, a switch in triode at 0.6 mV, below the tables' least drain voltage of 0.1 V.
- startup_sink, startup_pull and startup_push, off by design, at 73 aA, 0.16 aA and 0.14 pA, below every table row.

The CTAT sink, a stack of 27 fingers, is predicted from the NMOS stacks of 24 and 32 and lies within 0.98 to 1.0. With the sizing before `beibias size` (a sink of 30 fingers, beyond the stacks of 16 that the tables then held) it had no prediction. The chain leaves out the groups without a prediction, which carry 0.10 % of the simulated output power.

tests/faults/chain_double.patch doubles the chain prediction, and signoff's faults check runs `make check-noise` on a copy with it applied, which must fail with "chain prediction is outside".

## Transient check

`make check-trnoise`, outside CI, runs the block in a transient with noise sources in place of its largest groups and holds the output's rms current against the .noise run over the same band. The noise run and the gain runs are those of the block check. The groups are taken in falling order of their output power in the band until they carry 95 % of it, and for each a current source from its top drain to its bottom source gets the density of its channel sources (all sources for a resistor) fitted as a white level plus K/f^α through the points at 1 Hz and 1 kHz.

ngspice's trnoise source draws a new sequence on every run whether the seed is set by `.options seed`, `setseed` or `rndseed`, which we tried in short decks of one source on a resistor. Each source is therefore a PWL current with one corner every 10 µs, whose samples beibias draws with a fixed seed, colours in the frequency domain by the square root of the fitted density and returns by an inverse FFT. An earlier form with trrandom samples and RC banks for the flicker part took 21 time points for each 10 µs sample and 64 s for the first 2 ms of a run, and was dropped.

- Run length and step: 50 ms at 10 µs, written by `linearize` and `wrdata` at the same step. The step puts the Nyquist frequency at 50 kHz, five times the top of the band.
- Band: 316 Hz to 10 kHz. The spectrum of the output is taken with a Hann window after a straight line is removed, and its resolution is 20 Hz. On sequences of a pure 1/f density drawn by the same generator, the window lost 5 % of the power with the band starting at 100 Hz (the fifth bin) and 2 % from 316 Hz, against the periodogram of the whole periodic sequence (16 seeds).
- Seeds: two runs, with the sources of run k drawn from seeds 1000·k + 1 onwards, and their mean power is compared.
- Left out: the groups beyond the 95 % and the gate and other non-channel sources of the chosen groups, which the report gives as the share that the sources carry. Between its corners the PWL is a straight line, which lowers the density that reaches a filtering node by up to 6 % at 10 kHz (sinc⁴ of 0.1), and nothing makes up for it. The sources are linear in a circuit that is linear at these levels, so the check tests the gains, the fit of the densities and the band integral, not the noise models.

From `tclsh beibias/beibias check-trnoise --workers 2` on the sizing before `beibias size` and the tables with stacks of up to 16 fingers (217.6 s):

| Group | Output power in the band (A²) | White (A²/Hz) | Flicker at 1 Hz (A²/Hz) | α |
|---|---|---|---|---|
| ctat_pmos_diode | 2.81e-22 | 2e-26 | 4.25e-23 | 1.000 |
| ctat_pmos_copy | 2.57e-22 | 2.01e-26 | 4.28e-23 | 1.000 |
| output1 | 1.82e-22 | 1.44e-26 | 9.95e-24 | 1.000 |
| line_diode | 1.24e-22 | 6.07e-27 | 6.8e-25 | 1.000 |
| filter_resistor | 1.11e-22 | 3.31e-27 | 0 | 1.000 |
| core_pmos_diode | 1.04e-22 | 1.3e-26 | 1.91e-23 | 1.000 |
| sink_ctat | 9.4e-23 | 4.92e-27 | 1.5e-25 | 1.000 |
| core_nmos_diode | 8.49e-23 | 9.16e-27 | 3.24e-23 | 1.000 |
| core_pmos_copy | 7.57e-23 | 1.31e-26 | 1.92e-23 | 1.000 |
| ctat_stack | 6.63e-23 | 1.21e-26 | 2.31e-24 | 1.000 |
| sink_ptat | 6.57e-23 | 3.05e-27 | 5.35e-25 | 1.000 |
| ctat_resistor | 1.95e-23 | 3.62e-27 | 0 | 1.000 |

The twelve groups carry 95.6 % of the .noise power in the band, and 88.2 % in the sources that the check puts in. The two runs gave 36.98 and 34.06 pA rms, a mean power of 35.55 pA rms against 39.15 pA from .noise, a ratio of 0.908. Sources that gave exactly their 88.2 % would make it √0.882 = 0.939. On the sizing of `beibias size` and the tables of this change, `make check-trnoise` gave 36.17 and 33.75 pA rms, a mean power of 34.98 pA rms against 38.63 pA from .noise, a ratio of 0.905, with its groups carrying 95.8 % and its sources 88.4 % of the power (561.1 s on a machine busy with other runs).

## Calculator

beibias/noise.tcl holds the equations of the Noise Tutorial with k = 1.380649e-23 J/K and T = 298.15 K at 25 °C. tests/noise.test holds its worked values.

| Value | Computed | Printed | Held to |
|---|---|---|---|
| 1 kΩ at 25 °C | 4.0578 nV/√Hz and pA/√Hz | 4.05 (Noise Tutorial, "Resistor Thermal Noise") | [4.05, 4.06), the printed value truncates |
| 100 nV/√Hz through a 1 MHz single pole | 125.33 µV | 125 µV (Noise analysis and modeling lecture notes) | 0.5 % |
| worst-case potentiometer | 16kT/RT at k = 0.5 | 16kT/RT (Noise Tutorial, "Variable Resistor") | 10⁻¹² |
| µA741, 20 Hz to 20 kHz | 2.9231 µV | 2.92 µV (Amplifier Noise) | 0.5 % |
| example 7.3, 1 Hz to 1 kHz | 0.8221 µV | 0.822 µV (Amplifier Noise) | 0.5 % |
| two equal real poles | 1.22 | numerical integral, 1.2203 | 0.5 % |
| second-order Butterworth | 1.11 | numerical integral | 0.5 %, and 1.22 fails it |

The noise bandwidths are separate procedures (`bandwidth_one_pole`, `bandwidth_two_poles`, `bandwidth_butterworth`), so the 1.11 of a Butterworth response is never taken for two real poles.

## Known weaknesses

- The tables and the direct run use the same PSP model and the same simulator. The check therefore tests the sweeps, the noise fit, the interpolation and the predictor's arithmetic, not the model against silicon.
- Tables exist only at −40, 27 and 125 °C, so the cases use those temperatures. Other temperatures are refused.
- Narrow devices miss (above). The predictor accepts any W, and a W far from 1 µm is outside what the general tables describe.
- A stack's bulk is tied to the source of its bottom finger, as in the sweeps.
- Under the fault the case at L 1.5 µm leaves the factor by little (1.51 at 1 Hz), because the error in current is only L.
