# Device tables

beibias sizes from per-corner tables of sg13_lv_nmos and sg13_lv_pmos that it builds itself from ngspice sweeps. `make tables` runs the sweeps into build/sweeps and writes the tables to build/tables. Neither is committed, and CI builds both before the tests.

## Sweeps

Each sweep deck covers one device, process corner, temperature, drain voltage and geometry. It steps the gate from −0.3 V to 1.2 V in 10 mV with `alter`, and at each of the 151 points runs op, two tf analyses (drain current over gate voltage, and over drain voltage) and a .noise run at the nine decades from 1 Hz to 100 MHz. The drain current flows through a 0 V meter, and a CCVS of 1 Ω on that meter gives .noise its voltage output. A PMOS deck drives gate and drain negative against a grounded source and bulk, so one loop serves both devices.

| Axis | General tables | Unit tables |
|---|---|---|
| device | sg13_lv_nmos, sg13_lv_pmos | the same |
| corner | tt, ss, ff, sf, fs (sections of cornerMOSlv.lib) | the same |
| temperature | −40, 27, 125 °C | the same |
| geometry | W 1 µm, L 0.13, 0.25, 0.5, 1, 2, 4, 8, 10 µm | leaf finger (NMOS 2 × 5 µm, PMOS 1 × 10 µm) in series stacks of 1, 2, 3, 4, 5, 8, 12 and 16, and for NMOS also 24 and 32 |
| VDS | 0.1, 0.2, 0.3, 0.4, 0.6, 1.0, 1.32 V, VSB 0 V | the same, across the whole stack |

This makes 1680 general and 1890 unit decks. The drains of 0.1 and 1.32 V hold the block's diodes (core_nmos_diode runs at 0.17 V) and the copies near the supply, and 0.3 and 0.4 V the knee of the outputs and the bias-line diode, across which a straight line from 0.2 to 0.6 V put the sizing model's output current 2.9 % low at 0.48 V (tt, 27 °C, the model run on both grids in a short run outside CI). NMOS stacks of 24 and 32 hold the CTAT sink. PMOS stacks of 24 and 32 are left out: at 0.1 and 0.2 V the noise fit follows none of their rows, and the block has no PMOS stack that long. Every stack finger has its bulk on the bottom source, as in the layout, so the upper fingers run with a raised source (design review, finding R3).

The temperature is set by `.temp` in the deck, and no deck resets. The parser also reads every "Doing analysis at TEMP" line of the log and fails a run that simulated at another temperature, because ngspice-45 drops a temperature set before a reset.

Every run has its own folder with the kit's .spiceinit, one ngspice process and `set num_threads=1`. Up to one run per core goes at a time. Standard output and standard error are kept in separate files, because a convergence note on standard error can otherwise split a printed result line. A run fails, naming its folder, on an error line, a non-zero exit, an unparsed or missing value, a wrong point count, or more analyses than its step count (five per gate point). The step count is enforced while the run goes, by counting the analyses in the log as they are printed and stopping ngspice when it passes the count.

## Tables

There is one table per kind, device, corner and temperature, for example build/tables/unit/sg13_lv_pmos_tt_27.table. The header holds the swept W, finger count, L or list of lengths, stack count or list of stacks, and the drain voltages. Each block of rows belongs to one geometry and drain voltage.

| Column | Unit | Source |
|---|---|---|
| vgs | V | the gate voltage, VSG for a PMOS |
| idw | A/µm | drain current over finger width |
| gm_id | 1/V | tf of the drain current over the gate voltage, over ID |
| gm_gds | 1 | the two tf results |
| flicker | V²·µm²/Hz | Svg(1 Hz)·W·L = A·W·L/gm², with the whole gate area of the stack |
| alpha | 1 | flicker exponent of the fit |
| gamma | 1 | B/(4kT·gm) |
| fit_hz | Hz | highest frequency used in the noise fit |

The table builder is the only place where the gate area enters, so no later code divides by an area again (design review, finding R7).

### Noise fit

At each point the spectrum Sid(f) is fitted to A/f^α + B with relative weights. For a given α, A and B follow from linear least squares, and α is found by a golden-section search between 0.3 and 2.5. The inner nodes of a long stack lift the spectrum above a few MHz, at picoamperes by orders of magnitude at 100 MHz, so the fit drops the top frequency and fits again while any point misses by more than 1 %, down to 1 Hz to 10 kHz. fit_hz records where it stopped. Over the whole set the fit ended at 100 MHz in 126,355 rows, 10 MHz in 77,983, 1 MHz in 90,274, 100 kHz in 88,591 and 10 kHz in 55,302.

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

We timed `tclsh beibias/beibias tables --workers N` in a clean clone of commit 4b5e865 on this 8-core machine, once for each N, one after another with nothing else of ours running. The tables of these runs are equal file by file to those behind the figures above.

| Workers | Sweeps | Tables | Total | ngspice run, mean |
|---|---|---|---|---|
| 8 | 59.8 s | 9.6 s | 69.4 s | 0.38 s |
| 2 | 207.9 s | 35.5 s | 243.5 s | 0.34 s |
| 1 | 400.0 s | 71.6 s | 471.6 s | 0.33 s |

The clean-clone CI of commit 5b7f845, with 2340 decks (drains of 0.1, 0.2, 0.6, 1.0 and 1.32 V, stacks of up to 16 fingers), took 315.8 s for the sweeps and 54.9 s for the tables on 8 cores, 1.04 s a deck. That of commit 73fd7da, with the grid of the table above (3570 decks), took 725.0 s and 73.2 s, 1.58 s a deck, while other runs of ours shared the machine for part of it. The long stacks take most of it. The same three runs at commit 0162a2c, with the same decks and fits, took 92.2 s, 290.3 s and 588.6 s, and the clean-clone CI runs of commits 6ac0b93 and 4b5e865 built the tables on 8 cores in 61.1 s and 60.4 s. The machine's speed therefore moves by about a quarter from one hour to the next. The mean run is the time from the start of a deck's ngspice process to the end of its parse, so it grows when the workers fill every core. With eight workers the ngspice processes share the cores with the main tclsh, which reads and parses every log. The noise fits take most of the table part.

## Known weaknesses

- At the bottom of the tables the fit returns α away from 1. Of 438,505 rows, 5,264 differ from 1 by more than 5 %, 3,507 of them in the unit tables and 1,757 in the general ones, all at 135 pA/µm or less. In a stack the inner-node pole enters the band there. In a single device we have not looked into the cause. The block runs its stacks at about 100 nA/µm, where α is 1.000.
- The general tables hold W 1 µm only, and a lookup scales the current with W. For a PMOS of W 0.15 µm at L 0.13 µm the predicted noise is 0.64 to 0.74 of a direct run, outside the noise check's factor, because its flicker noise per unit drawn area is higher and, at gm/ID 8, its VSG is 40 mV lower at the same ID/W (doc/noise_check.md). The leaf fingers are 1 µm and 2 µm wide.
- At the same ID/W the gate voltage moves with W as well. An NMOS of W 6.451 µm and L 1.374 µm at 139.2 nA (sf, 27 °C, VDS 0.615 V) needs 0.1477 V, and a 1 µm device at the same ID/W needs 0.1733 V, both from the dc sweep that `tclsh tests/all.tcl predict.test` runs. The table gives 0.1744 V there. `beibias predict` therefore prints the gate voltage from an op of the device asked for as `vgs`, and the table's as `vgs_table`. The noise prediction of the same device lies within 0.7 % of its direct .noise run (the noise check's deck for this case, run once outside CI).
- The table set assumes the bulk on the source. The summing sinks of a later design may run with a raised source of their own, which only the unit tables describe, and only inside a stack.
