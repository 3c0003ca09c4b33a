# Device tables

beibias sizes from per-corner tables of sg13_lv_nmos and sg13_lv_pmos that it builds itself from ngspice sweeps. `make tables` runs the sweeps into build/sweeps and writes the tables to build/tables. Neither is committed, and CI builds both before the tests.

## Sweeps

One ngspice run sweeps a whole table, that is every drain voltage and geometry of one device, process corner and temperature. Each of these blocks is a circuit of its own in the table's deck. The gates of all blocks hang on one gate source through a 0 V offset source, and each drain sits at its VDS times the voltage of a scale source (a VCVS from a 1 V source). The drain current flows through a 0 V meter. A PMOS deck drives gate and drain negative against a grounded source and bulk, so one deck serves both devices.

| Axis | General tables | Unit tables |
|---|---|---|
| device | sg13_lv_nmos, sg13_lv_pmos | the same |
| corner | tt, ss, ff, sf, fs (sections of cornerMOSlv.lib) | the same |
| temperature | −40, 27, 125 °C | the same |
| geometry | W 1 µm, L 0.13, 0.25, 0.5, 1, 2, 4, 8, 10 µm | leaf finger (NMOS 2 × 5 µm, PMOS 1 × 10 µm) in series stacks of 1, 2, 3, 4, 5, 8, 12 and 16, and for NMOS also 24 and 32 |
| VDS | 0.1, 0.2, 0.3, 0.4, 0.6, 1.0, 1.32 V, VSB 0 V | the same, across the whole stack |

This makes 60 runs of 1680 general and 1890 unit blocks. The drains of 0.1 and 1.32 V hold the block's diodes (core_nmos_diode runs at 0.17 V) and the copies near the supply, and 0.3 and 0.4 V the knee of the outputs and the bias-line diode, across which a straight line from 0.2 to 0.6 V put the sizing model's output current 2.9 % low at 0.48 V (tt, 27 °C, the model run on both grids in a short run outside CI). NMOS stacks of 24 and 32 hold the CTAT sink. PMOS stacks of 24 and 32 are left out: at 0.1 and 0.2 V the noise fit follows none of their rows, and the block has no PMOS stack that long. Every stack finger has its bulk on the bottom source, as in the layout, so the upper fingers run with a raised source (design review, finding R3).

### DC columns

Five dc sweeps step the gate from 1.2 V down to −0.3 V in 10 mV: one as it is, two with the gate offset at +1 mV and −1 mV, and two with the scale source at 1.0025 and 0.9975. ID is the meter's current of the first sweep, gm the central difference of the gate pair and gds that of the drain pair. The options are reltol 10⁻⁶, vntol 1 nV, `noopiter` and a gmin factor of 1000. Each meter also drives a CCVS of 10¹² V/A into an open node. ngspice converges that node to reltol, and with it the drain current, which at the default abstol of 1 pA would be left several percent off at picoamperes.

Against the tables of commit bf21ba0, which ran op and two tf analyses at every point, the 438,495 rows that both hold agree within 2.2·10⁻⁵ in ID/W. gm/ID and gm/gds agree within 0.1 % in all but two rows, both at the top of a 32-finger NMOS stack, where gm passes through zero at the current's peak and gm/ID is below 0.002 V⁻¹: 0.23 % at 1.01 V (ff, 27 °C, 0.1 V) and 0.65 % at 1.12 V (fs, 125 °C, 0.2 V). At the 214 entries of tests/cases/tables/entries_bf21ba0.txt the worst difference is 0.030 % in gm/ID and gm/gds and none in the six printed digits of ID/W. These figures are from the tables of a build of commit 9ff0e3f outside CI against those of the clean-clone CI of commit bf21ba0.

The central differences leave about 2.5·10⁻⁴ in weak inversion at −40 °C, where the third derivative of the current is largest. The drain step is a compromise in long stacks. A smaller one follows the curvature of ID(VDS) at a few thermal voltages a finger better, but the model's current scatters by about 10⁻⁹ of its value from one bias to the next (differences of single stacks at several steps, short runs outside CI), and at gm/gds above 10³ a small pair differs by little more than that. A step of 0.5 % of VDS put 1,007 rows beyond 0.1 % in gm/gds, among them an entry of the test list (PMOS stack of four, tt, −40 °C, 0.2 V), and 0.25 % puts two. The sweeps run downwards because a sweep upwards lost convergence near the top in long PMOS stacks at −40 °C, and the point that gmin and source stepping recovered sat 10⁻⁵ off in current for the rest of that sweep.

### Noise columns

.noise runs at 53 gate voltages: every 20 mV from −0.3 V to 0.4 V, at −0.29 V and every 50 mV from 0.45 V to 1.2 V, each at the nine decades from 1 Hz to 100 MHz. Its output is the sum of all meters through a chain of CCVSs of 1 Ω, and each run writes the contribution of every device to a binary raw file (the per-generator summary of .noise). The blocks share no node but the driven gate, so the contributions of a block's fingers add up to that block's spectrum. A trial deck of an NMOS and a stack of two (L 1 µm, tt, 27 °C) gave the stack's spectrum equal to all printed digits to that of a run of the stack alone. Between noise points the spectrum of each row comes from a natural cubic spline of ln(Sid/ID) over VGS at each frequency, and the fit below runs on every row as before. Rows below the lowest noise point with a positive current lie below every valid range and are left out.

The grid was chosen on the spectra of the clean-clone CI of commit bf21ba0, which ran .noise at every point of every table. Taking its spectra at the 53 gate voltages and interpolating the rest as above, the fitted flicker or γ missed those of the full run by more than 1 % in 45 of its 438,505 rows, and 16 rows fell on the other side of a block's end (a short Python study outside CI, which ports the fit and the spline). The misses sit where the fit itself jumps between neighbouring rows, at the bottom of a block when the 1 % rule changes the fit band or α leaves 1, and most of them in PMOS stacks at −40 °C. A grid of 20 mV throughout, with a local cubic instead of the spline, missed in 446 rows, and one of 30 mV in 4,421.

### Runs

The temperature is set by `.temp` in the deck, and no deck resets. The parser also reads every "Doing analysis at TEMP" line of the log and fails a run that simulated at another temperature, because ngspice-45 drops a temperature set before a reset.

Every run has its own folder with the kit's .spiceinit, one ngspice process and `set num_threads=1`. Standard output and standard error are kept in separate files, because a convergence note on standard error can otherwise split a printed result line. A run fails, naming its folder, on an error line, a non-zero exit, an unparsed or missing value, a wrong count of blocks, gate points or noise runs, a noise file that is short or whose plots differ in their names or frequencies, or more analyses than its step count (111: five sweeps and two for each noise run). The step count is enforced while the run goes, by counting the analyses in the log as they are printed and stopping ngspice when it passes the count. Each run leaves one rows file a block (build/sweeps/unit/sg13_lv_pmos_tt_27/sg13_lv_pmos_tt_27_vds0.6_stack4.rows, for example) and deletes its raw file once read.

## Tables

There is one table per kind, device, corner and temperature, for example build/tables/unit/sg13_lv_pmos_tt_27.table. The header holds the swept W, finger count, L or list of lengths, stack count or list of stacks, and the drain voltages. Each block of rows belongs to one geometry and drain voltage.

| Column | Unit | Source |
|---|---|---|
| vgs | V | the gate voltage, VSG for a PMOS |
| idw | A/µm | drain current over finger width |
| gm_id | 1/V | gm from the gate sweeps, over ID |
| gm_gds | 1 | gm over gds from the drain sweeps |
| flicker | V²·µm²/Hz | Svg(1 Hz)·W·L = A·W·L/gm², with the whole gate area of the stack |
| alpha | 1 | flicker exponent of the fit |
| gamma | 1 | B/(4kT·gm) |
| fit_hz | Hz | highest frequency used in the noise fit |

The table builder is the only place where the gate area enters, so no later code divides by an area again (design review, finding R7).

### Noise fit

At each point the spectrum Sid(f) is fitted to A/f^α + B with relative weights. For a given α, A and B follow from linear least squares, and α is found by a golden-section search between 0.3 and 2.5. The inner nodes of a long stack lift the spectrum above a few MHz, at picoamperes by orders of magnitude at 100 MHz, so the fit drops the top frequency and fits again while any point misses by more than 1 %, down to 1 Hz to 10 kHz. fit_hz records where it stopped. Over the whole set the fit ended at 100 MHz in 126,353 rows, 10 MHz in 77,984, 1 MHz in 90,271, 100 kHz in 88,593 and 10 kHz in 55,303 (tables of commit 9ff0e3f).

### Valid range

Each block is read from the top of VGS down. Rows at the top where gm is negative are left out first: a long stack deep in triode at high temperature loses current to mobility reduction there, above the peak of its current. The block then ends at the first row where

- the drain current no longer falls with VGS, or gm or gds is not positive,
- gm/ID exceeds q/kT, which channel current cannot do,
- gm/ID has fallen below half its peak on the weak side, or
- the noise fit misses by more than 1 % even on 1 Hz to 10 kHz, or puts α at an end of its search range.

Below that row the drain current is junction and gate leakage, and ID/W no longer indexes the channel. For NMOS stacks of up to 32 fingers and PMOS stacks of up to 8 the least ID/W of a block ranges from 5.2e-15 A/µm (NMOS at −40 °C) to 1.0e-9 A/µm, far below the 10 to 100 nA/µm at which the block runs. PMOS stacks of 12 and 16 fingers lose their lower rows to the noise fit, and at 125 °C their blocks start at up to 6.1 and 17 nA/µm.

### Lookup

`beibias::tables::lookup kind device corner temp vds geometry idw` (and `beibias lookup` on the command line) interpolates in log ID/W inside a block, in log length between lengths or stack counts, and linearly between drain voltages. gm/ID is one of the looked-up values and never the index in weak inversion, where it is flat. On the strong side of its peak, where gm/ID falls with ID/W, `beibias::tables::idw_at_gm_id` finds the ID/W of a given gm/ID by bisection in log ID/W, and the noise predictor uses it for cases given by gm/ID (doc/noise_check.md). A point outside the table stops with a message that names the device, corner, temperature and the bound it passed. Nothing is extrapolated.

## Checks

tests/tables.test holds the built tables against a second simulation and against hand values. The figures below are from tests/tables.test and from `beibias lookup` on the tables that `make tables` built at the commit named under Build time.

| Check | Table | Second figure | Limit |
|---|---|---|---|
| NMOS, W 1 µm, L 1 µm, VGS 0.45 V, VDS 0.6 V, tt, 27 °C: gm/ID | 8.9807 | 8.9807 (op, model's gm and ids) | 1 % |
| the same point: gm/gds | 32.901 | 32.901 (op) | 1 % |
| the same point: flicker | 2.4489e-10 V²·µm²/Hz | 2.4485e-10 (op, sfl·W·L/gm²) | 1 % |
| the same point: γ | 0.7969 | 0.7961 (op, sid/(4kT·gm)) | 1 % |
| four PMOS leaf fingers at 100 nA, tt, 27 °C: VSG | 0.6322 V | 0.6319 V (op of the diode stack) | 1 % |
| the same stack: gm/ID | 6.517 | 6.512 (1 % step of the bias) | 2 % |
| γ at 1 nA/µm, L 1 µm (gm/ID 31.5) | 0.599 | 0.614, 1/(2·UT·gm/ID) | 15 % |
| flicker per unit area at 10 nA/µm, L 4 µm over L 0.5 µm | 1.61 | | within 2× |
| VGS of an NMOS, L 4 µm, 5 nA/µm, 125 °C, VDS 0.6 V | −1.5 mV (tt), −41.6 mV (ff) | | negative |

The second figures for flicker and γ are the operating-point noise densities of the PSP model (sfl and sid), which come from the same model as .noise but not from the spectrum or its fit. The stack's gm/ID from a 1 % step of a diode-connected stack includes its output conductance, which at gm/gds of 1300 is far below the tolerance.

The lookup, the reader and the builder are also tested on a small table in tests/cases/tables, given in both orders of blocks and rows, with a case just past each bound, and with garbled, short and missing inputs.

## Build time

We timed `tclsh beibias/beibias tables --workers 4` under `/usr/bin/time` in two clean clones on this 8-core machine, first commit bf21ba0 with one deck a block and then the table decks, one right after the other. CPU is user plus system time of the whole process tree. Three such pairs ran in one session, with nothing else of ours on the machine and a load of about 4 from the four workers (other sessions added up to 4 at the end of the last pair).

| Pair | Commit | Sweeps | Tables | Total | CPU | Share |
|---|---|---|---|---|---|---|
| 1 | bf21ba0, 3570 decks | 749.6 s | 58.3 s | 808.0 s | 3240 s | |
| 1 | ac17f09, noise printed by name | 243.1 s | 58.9 s | 302.0 s | 1084 s | 33.5 % |
| 2 | bf21ba0 | 796.5 s | 62.0 s | 858.5 s | 3440 s | |
| 2 | 91ecd31, raw noise file | 189.0 s | 67.4 s | 256.5 s | 934 s | 27.2 % |
| 3 | bf21ba0 | 782.8 s | 72.5 s | 855.4 s | 3331 s | |
| 3 | 8f8fc2c | 175.4 s | 64.1 s | 239.6 s | 889 s | 26.7 % |

Commit 8f8fc2c holds the sweeps as described above, and its tables are equal file by file to those of a build of commit 9ff0e3f outside CI behind the figures of this note. The noise fits of the table part are the same code in both and now take a quarter of the time. A unit NMOS table (749 devices) takes about 25 s of one core: 1.3 s to read the netlist, 9 s for the five sweeps and 14 s for the 53 noise runs. ngspice names every noise generator of every device in each noise run, and printing the contributions by name took a third of a run, which the raw file avoids. With the old decks the sweeps took 0.82 to 0.87 s a deck, and the clean-clone CI of commit bf21ba0 took 501 s for them on 8 workers.

## Known weaknesses

- At the bottom of the tables the fit returns α away from 1. Of 438,504 rows, 5,247 differ from 1 by more than 5 %, 3,492 of them in the unit tables and 1,755 in the general ones, all at 135 pA/µm or less (tables of commit 9ff0e3f). In a stack the inner-node pole enters the band there. In a single device we have not looked into the cause. The block runs its stacks at about 100 nA/µm, where α is 1.000.
- Between noise points the noise columns are interpolated, and where the fit itself jumps from one row to the next no interpolation follows it. In the unit PMOS table at tt, 27 °C, .noise at every gate voltage and the table differ by 1.28 % in flicker at 0.19 V in the 12-finger stack at 1.0 V, the last row of that block, where the flicker of the full run drops by 27 % from the row above. In the unit NMOS table at tt, 27 °C the table keeps one row more (−0.01 V, 12 fingers, 0.2 V), whose fit misses by 1.0000 % against 1.0005 % in the full run. Against the tables of commit bf21ba0, 52 rows differ by more than 1 % in flicker (8.5 % at most, at the bottom of PMOS stacks at −40 °C) and none in γ (0.99 % at most). tests/tables.test holds both unit tables at tt, 27 °C against the full run, and these two rows fail there.
- The general tables hold W 1 µm only, and a lookup scales the current with W. For a PMOS of W 0.15 µm at L 0.13 µm the predicted noise is 0.64 to 0.74 of a direct run, outside the noise check's factor, because its flicker noise per unit drawn area is higher and, at gm/ID 8, its VSG is 40 mV lower at the same ID/W (doc/noise_check.md). The leaf fingers are 1 µm and 2 µm wide.
- At the same ID/W the gate voltage moves with W as well. An NMOS of W 6.451 µm and L 1.374 µm at 139.2 nA (sf, 27 °C, VDS 0.615 V) needs 0.1477 V, and a 1 µm device at the same ID/W needs 0.1733 V, both from the dc sweep that `tclsh tests/all.tcl predict.test` runs. The table gives 0.1744 V there. `beibias predict` therefore prints the gate voltage from an op of the device asked for as `vgs`, and the table's as `vgs_table`. The noise prediction of the same device lies within 0.7 % of its direct .noise run (the noise check's deck for this case, run once outside CI).
- The table set assumes the bulk on the source. The summing sinks of a later design may run with a raised source of their own, which only the unit tables describe, and only inside a stack.
