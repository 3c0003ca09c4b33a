# CI budget

CI is `.ci/run` on a clean clone: it builds every table, sizing, netlist and layout from source, runs `make test` and ends with signoff/pending. It must end within 60 minutes on every machine of this project, one of two cores included. The later-phase plan holds bias100n alone to 55 CPU-minutes and to 40 minutes on two cores, so that bias1u and bias100t fit later within 110 CPU-minutes and 60 minutes on two cores.

## How it is measured

.ci/run gives make the shell .ci/step_shell, which runs each recipe line in /bin/sh as make would and logs its wall time and its CPU time, user plus system of the line's whole process tree, from the shell's `times`. A make that a line starts, such as one of signoff's fault copies, uses the same shell but logs nothing, so every line of the summary is a step of the top make. At the end .ci/run prints the steps and the CPU time of the whole run, again from `times`, which counts every child that was waited for. A process that nobody waits for would be left out, and we have not looked for one.

## Recorded runs

Both runs are clean clones of commit a347c1d in a sibling folder, run as `HOME=$(mktemp -d) CI=true bash .ci/run` on this 8-core machine with no other job of ours running, one held to two cores with `taskset -c 0,1` in front of `bash`, the other on all eight. Both ended with SIGNOFF PASS and exit 0. The steps of `make` and of `make test` are grouped below, and the whole runs' figures are .ci/run's own.

| Step | Eight cores, wall (s) | Eight cores, CPU (s) | Two cores, wall (s) | Two cores, CPU (s) |
|---|---|---|---|---|
| tools and Python modules | 1.0 | | 1.0 | |
| sweeps and tables | 170.9 | 1093.4 | 513.4 | 1000.5 |
| sizing | 90.4 | 115.0 | 100.8 | 118.4 |
| leaf cells to LEF, by `make` | 14.7 | 14.7 | 16.5 | 16.5 |
| the same again, as `make test` needs them | 16.1 | 16.2 | 14.6 | 14.6 |
| tcltest suites (740 cases) | 117.1 | 122.4 | 125.6 | 128.0 |
| device noise check | 2.4 | 7.3 | 3.6 | 5.8 |
| block noise check | 7.3 | 37.1 | 17.3 | 31.9 |
| block check | 33.7 | 158.9 | 82.0 | 158.4 |
| step check (21 schematic runs and the comparison) | 29.8 | 148.4 | 79.6 | 145.4 |
| start-up check | 10.7 | 23.4 | 18.9 | 26.7 |
| guard-ring, latch-up, wide-metal and centroid checks | 2.5 | 2.5 | 3.1 | 3.1 |
| model and symbol checks | 3.1 | 4.4 | 3.7 | 4.5 |
| `signoff run` | 227.2 | 1303.9 | 759.6 | 1429.3 |
| model check on the run, spread, mismatch, drift, comparison, datasheet | 2.4 | 4.3 | 3.6 | 4.4 |
| whole run | 730 | 3053.8 (50.9 min) | 1743 | 3088.7 (51.5 min) |

signoff itself gave its spec runs 133 s and its seven faults 94 s on eight cores, and 568 s and 191 s on two. The two-core run took 29 minutes against the 40 allowed, and both runs stay below 55 CPU-minutes.

## What the budget cost

Before this budget, the clean-clone CI of commit bf21ba0 (commit 6a28d53 with the lock copied) took 2145 s and 137.9 CPU-minutes (user 129.8, system 8.1 minutes, from `time bash .ci/run`) on eight cores while other jobs of ours shared the machine, and the review of the later phase measured 1800 s and 125 CPU-minutes for commit 6a28d53. The steps of `make test` at commit 5e7e6a7 (bf21ba0 with the rows at the faults' points, the old tables and benches), run with .ci/step_shell on the same shared machine, give the parts.

| Part | Before, CPU (s) | Now, two cores, CPU (s) | Change |
|---|---|---|---|
| sweeps and tables | 3339 | 1001 | one ngspice run a table, dc sweeps for ID, gm and gds, .noise at 53 gate voltages (doc/tables.md) |
| block check | 392 | 158 | the loop and ringing runs take the ramp's current from the nets run of their point, and the ringing run steps at most 0.1 µs |
| block noise check | 136 | 32 | its gain runs go straight to source stepping |
| step check | 168 | 145 | the step bench starts from the dc sweep and runs the step alone (doc/bias100n.md, Compensation) |
| `signoff run` | 2441 | 1429 | the start-up bench paced to 0.25 µs only through the two start-ups, the step bench as above, and every fault at its own points |

Each planted fault of signoff runs in a copy of the project, one core each, side by side. Three of them reran a whole row: the quartered core resistor the 210 dc runs of the iout row, the opened start-up branch the 21 start-up runs and the halved compensation capacitor the 21 step runs. Each now fails a row of our own that holds the specification's limit at the points where it shows, and the whole rows still run and gate in the main spec run.

| Fault | Row of our own | Points | Caught at |
|---|---|---|---|
| resistor_quarter | iout_nominal | every corner at 27 °C, 1.2 V, 0.4 V out | 230.25 nA at ss_bcs_cold, 7 of its 10 values outside |
| startup_open | startup_current_cold (and startup_time_cold beside it) | ss_wcs_cold and ss_bcs_cold at 1.08 V | 2.2e-5 to 2.5e-5 nA, all 29 values outside |
| compensation_cut | phase_margin_cold | every corner at −40 °C | 22.66° at ff_bcs_hot, all 7 values below 45° |

The figures of the last column are those of the two-core run. The clean block passes the four rows in the main spec run (doc/bias100n.md, After extraction). The opened branch leaves startup_time_cold passing, because a current that stays near zero also settles, so only the current row catches it. The W/L fault of the flicker term runs the device noise check alone, where it shows, and no longer the block noise check behind it. A fault that runs a command is also run once on a clean copy, so the chain fault pays for two block noise checks.

The jobs of the step check and of the model check on the run's figures follow `nproc`, which a run held by taskset sees as two.

## Earlier runs

These clean-clone runs of `HOME=$(mktemp -d) CI=true bash .ci/run` on this 8-core machine predate the budget, and .ci/run printed no CPU time then.

| Commit | Wall | Notes |
|---|---|---|
| 5b7f845 | 975 s | sweeps and tables 370.7 s (2340 decks), block check 90.8 s, signoff's spec runs on the schematic 164 s, its DRC of the five tiles 15 s and its two faults 270 s |
| 73fd7da | stopped | at signoff's rebuilt check on a netlist header that named the sizing's folder, after sweeps and tables of 798.2 s (3570 decks) and a sizing of 132.7 s |
| e066185 | 3063 s | ended at the drift check (listed as a miss since) on a machine shared with three layout jobs; block check 251.6 s, start-up check 105.8 s, spec runs 639 s, four faults 946 s |
| 3ac5f42 | 3435 s | quiet machine; sweeps 612.4 s, tables 87.9 s, sizing 145.9 s, spec runs 576 s, five faults 1572 s, most of it the 21 start-up runs of the startup_open fault one after another |
| a67dfbf | 2515 s | sweeps and tables 549 s, sizing 130 s, block check 144 s, spec runs on the extracted block 390 s, faults 1058 s: the opened start-up branch 1016 s, the halved compensation capacitor 608 s and the quartered core resistor 556 s |
| d3be066 | 2511 s | sweeps 515.7 s, tables 67.7 s, sizing 136.3 s, block check 142.8 s, spec runs 356 s, seven faults 1032 s (startup_open 978 s, compensation_cut 570 s, resistor_quarter 507 s) |
