# beibias

beibias is a Tcl tool that sizes a nanopower current reference and its bias mirrors on IHP SG13G2 from per-corner gm/ID and noise tables, writes the netlist and tiles the layout from leaf cells that we draw. It is proved on bias100n, a beta-multiplier reference with a filtered bias line and eight 100 nA outputs, signed off after extraction.

The tool runs in tclsh 8.6 with tcllib, and its layout part in Magic's Tcl shell. It reads the kit from $PDK_ROOT and sets PDK=ihp-sg13g2 for every run it starts, because $PDK on this machine names another kit.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the device tables when they are missing, sizes the block from design/bias100n.tcl into build/size, paints the leaf cells, tiles the test tiles, the group cells, the matched arrays and the top cell of the sizing, writes their GDS under build/gds and writes the block's netlist and the group schematics from the sizing to build/cells |
| `make groups` | writes the group schematics and the tiler's plan from the sizing and builds every plain group cell in Magic, with its GDS under build/gds (doc/layout.md) |
| `make arrays` | builds the four matched arrays in Magic from the plan that `make groups` writes, with their GDS under build/gds (doc/layout.md) |
| `make top` | places the group cells in the rows of design/bias100n.floorplan, routes them and builds the block's top cell in Magic, build/gds/bias100n.gds, with the route in build/top/bias100n.route (doc/layout.md) |
| `make lef` | writes the LEF abstract of the top cell in Magic to build/views/bias100n.lef, CLASS BLOCK, with a pin on the labelled metal of each port (vdd and vss on Metal4 as power and ground, out1 to out8 on Metal2 as analog outputs) and obstructions over the rest of the metal. `make` builds it after the top cell, and views/bias100n.lef is the committed copy. `tclsh beibias/beibias lef [TOP [LEF]]` does the same from another saved top cell and stops when the cell is missing, has no ports or has a port that is neither a rail nor an output. The geometry keeps the layout's own coordinates, and the LEF's ORIGIN puts the lower-left corner of the block at its placement point |
| `make tables` | when build/tables is missing, sweeps both devices over corners, temperatures, drain voltages and geometries and writes the gm/ID and noise tables under build/tables (doc/tables.md) |
| `make check-noise` | predicts the drain-current noise of every case in tests/cases/noise_devices from the tables and holds it against a direct ngspice .noise run within a factor of 1.3, then does the same for every device of the block against ngspice's breakdown of its output noise, and the whole chain within 1.3 (doc/noise_check.md) |
| `make check-trnoise` | runs the block in a transient with seeded noise sources of its largest devices' densities, outside CI, and fails when the rms output current is more than 20 % from the .noise figure over 316 Hz to 10 kHz (doc/noise_check.md) |
| `make check-block` | runs the block's schematic for the headroom of every stack, the phase margin of the VGS/R2 loop with its ringing, the start-up current, the supply branches and the PTAT current against n·UT·ln K / R1 (doc/bias100n.md) |
| `make check-step` | runs the step bench on the schematic at every corner at −40, 27 and 125 °C with `signoff sim` and fails when a margin is more than 10° from the loop-gain run of the block check at the same point (doc/bias100n.md) |
| `make check-startup` | runs the start-up bench and the dc bench at tt, 1.2 V and at ss_wcs_cold, 1.08 V with the outputs at 0.4 V, and fails when the final current of the ramp case is more than 1 % from the dc bench's, output by output (doc/bias100n.md) |
| `make guard-check` | runs the guard-ring check on every GDS under build/gds and fails when a MOS device does not lie inside a closed ring of its own tap kind (ntap around PMOS, ptap around NMOS). A GDS without a MOS device is named and left out |
| `make latchup-check` | runs the check of rule LU.b on build/gds/bias100n.gds and on every group cell and matched array, and fails when a point of N+ Activ outside a well lies more than 20 µm from a substrate tie |
| `make wide-metal-check` | runs the wide-line metal spacing check on build/gds/bias100n.gds and on every group cell and matched array under build/gds, and fails when metal faces a wide line closer than the rule allows over a parallel run above the rule's threshold (doc/layout.md) |
| `make centroid-check` | reads build/groups/output_array.mag and fails when the centroid of an output's fingers is more than one finger pitch from the array's centre in x or y, or when an output finger of cells/bias100n.spice is missing from the array |
| `make check-model` | compiles views/bias100n.va with OpenVAF and runs it in the dc bench at tt, ff_wcs_hot and ss_bcs_cold at every temperature, supply and output voltage of the iout row and in the noise bench at tt, and fails when an output current is more than 2 % from the extracted block's in tests/fixtures/model/values.csv or the noise more than 20 % from the noise row (doc/model.md) |
| `make check-symbol` | holds the pins of the xschem symbol views/bias100n.sym to the ports of cells/bias100n.spice, netlists its testbench views/bias100n_tb.sch with xschem and the kit's xschemrc, runs it in ngspice at tt, 1.2 V, 27 °C with the outputs at 0.4 V, and fails when an output current is more than 0.1 % from the dc bench's at the same point (report in build/symbol_check) |
| `make datasheet` | writes build/views/bias100n_datasheet.md and its plots under build/views/pictures from signoff's report.json and spec folder in build/signoff/bias100n, and stops when a row of the limits file is missing from the report or the report does not parse |
| `make test` | builds as `make` and `make tables` do, runs the tcltest suites (tests/all.tcl), the noise checks, the block check, the step check, the start-up check, the guard-ring, latch-up, wide-metal and centroid checks, the symbol check, the model check against its fixture, `signoff run signoff/bias100n.toml`, the model check against the run's own extracted figures, the spread and mismatch checks on its report, the drift check (a listed miss while the tempco bench prints no drift) the comparison of the sizing's predictions with the benches and `make datasheet` |
| `make probes` | runs the short decks of benches/probes, whose figures the notes in doc/ quote |
| `make characterise` | runs 300 mismatch samples of the mc bench at tt, outside CI, and fails when their σ exceeds 0.7 % (doc/bias100n.md) |
| `make crossings` | runs the dc bench, outside CI, at every process against every resistor and capacitor corner, at −40 and 125 °C, 1.08 and 1.32 V and the outputs at 0.2 and 0.6 V (360 runs), writes build/crossings/crossings.csv and report.md, and fails when an output is outside the 60 to 160 nA of the iout row (doc/bias100n.md) |

`tclsh beibias/beibias lookup KIND DEVICE CORNER TEMP VDS GEOMETRY IDW` prints one table entry, for example `lookup unit sg13_lv_pmos tt 27 0.6 4 1e-7` for a stack of four PMOS leaf fingers at 100 nA. `tclsh beibias/beibias tables --workers N` builds the tables on N cores rather than all.

`tclsh beibias/beibias predict KEY VALUE ...` predicts the drain-current noise of one device, for example `predict device sg13_lv_nmos corner tt temp 27 vds 0.6 w 2 l 0.7 id 100e-9`, or of a stack of leaf fingers counted as one device (`stack 3` in place of `w` and `l`, and `gm_id 8` in place of `id` where the bias is given by gm/ID). It prints the looked-up values, the spot noise at 1 Hz and 10 kHz in A/√Hz and the rms noise from 1 Hz to 10 kHz. `vgs` is the gate voltage of the device asked for at its ID and VDS, found by an ngspice op of that device under build/predict. `vgs_table` is the table's at the same ID/W, which for a device given by W and L is that of a 1 µm device and can be off by tens of mV for other widths (Device tables, Known weaknesses). The keys `at` and `band` take other spot frequencies and another band, and a case file of tests/cases/noise_devices can stand in for the keys. The noise calculator behind it is beibias/noise.tcl, written from the equations of the Noise Tutorial.

`tclsh beibias/beibias netlist [SIZING [NETLIST]]` writes the block's netlist from design/bias100n.sizing to cells/bias100n.spice, the committed copy, which signoff holds equal to the one that `make` writes. `tclsh beibias/beibias groups [SIZING [FOLDER [PLAN]]]` writes a schematic for every group cell and the tiler's plan, and `group-cells [PLAN]` builds every DEVICE_group cell of the plan in Magic, one run a cell, to build/groups and adds the resistor layers to its GDS under build/gds. `make groups` does both from the sizing, and cells/*_group.spice are the committed copies of the schematics. `tclsh beibias/beibias spread REPORT [ITEM]` reads the least and greatest output current of signoff's iout item from report.json and fails when their ratio is above 2.3.

`tclsh beibias/beibias array-cells [PLAN]` builds the output array, the core NMOS array and the two PMOS mirrors from the plan (build/groups/groups.plan by default) into build/groups and copies their GDS to build/gds. It stops with a message that names the array when a count does not fit the array's pattern.

`tclsh beibias/beibias top [FLOORPLAN [PLAN [NETLIST]]]` routes the group cells of the plan in the rows of the floorplan and builds the top cell. It stops with a message that names the net when a net has a pin in only one group cell or a pin names a net that the netlist does not have. `tclsh beibias/beibias layout [SIZING [FOLDER]]` builds the whole layout from a sizing in one step: the block netlist and the group schematics into FOLDER (build/cells by default), the plan, the group cells, the arrays and the top cell. The faults that change the sizing or the netlist generator rebuild the layout with it.

`tclsh beibias/beibias guard-check [--skip-without-mos] GDS ...` runs rules/guard_check.py in KLayout's Python. A device is a gate (GatPoly over Activ), a PMOS when the gate lies in NWell. Ntap is Activ in NWell without pSD and ptap is Activ under pSD outside NWell. A ring is closed when its merged tap shapes form a polygon with a hole that holds the gate; pieces that meet only at a corner stay apart. It prints pass or fail for every top cell with the reason and the place of each failing device, and exits non-zero on any fail, on a missing or unreadable file and on a cell without a MOS device unless `--skip-without-mos` is given.

`tclsh beibias/beibias latchup-check GDS ...` runs rules/latchup_check.py in KLayout's Python and holds every top cell to rule LU.b of the kit, at most 20 µm from any part of the N+ Activ in the PWell to a pSD-PWell tie. The layers are derived as in the kit's DRC deck. N+ Activ is Activ under neither pSD nor nSD:block, so it needs no nSD, and the block draws none on its NMOS. The PWell is everything outside NWell and PWell:block, and nBuLay does not count as a well. A substrate tie is Activ under pSD in the PWell. It needs no contact, because the kit's tie asks for none.

The distance is Euclidean. The reach of the ties at a radius is the ties with a band along each of their edges and a 512-sided polygon inside the circle at each corner, so a point farther than the radius is never covered. A cell fails when part of its N+ lies outside the reach at 20 µm. Its figure is the least radius whose reach covers all of its N+, found by bisection to 2 nm and printed to 0.01 µm with the place of the farthest point. The verdict is taken at 20 µm itself, not from the bisection. A failing cell lists every N+ shape that reaches past 20 µm, with the extent of that part and the shape's own farthest point. A cell without N+ outside a well passes with "no N+ outside a well", and a cell with N+ but no tie fails with "no substrate tie". The command exits non-zero on any fail, on a missing or unreadable file and on a file without a cell.

`tclsh beibias/beibias wide-metal-check GDS ...` runs rules/wide_metal_check.py in KLayout's Python. The wide part of a merged metal shape is what remains after sizing it down and up by half the rule's width, so a line of exactly that width is not wide. Every space of the layer within 20 times the rule's least space is taken from one space check of the merged metal, and only the part of the run that has a wide line on one side and no metal in between counts. The rules are M1.e on Metal1, Mn.e and Mn.f on each of Metal2 to Metal5 and TM2.bR on TopMetal2, with the widths, runs and spaces of the table in doc/layout.md. For every top cell and rule it prints the least space beside a wide line over a run above the threshold with its layer and place, "no wide line" or "no facing metal within" the search distance, and one line for each space under the rule with its layer, space, run and place in µm. It exits non-zero on any such space, on a missing or unreadable file, on a file without a cell and on a cell without metal on Metal1 to Metal5 or TopMetal2.

`tclsh beibias/beibias centroid-check [--netlist NETLIST] MAG` reads a Magic .mag whose finger instances are named after their netlist tags (output3_2, line_diode_5, dummy_1). An instance's centre is its box centre under its transform, scaled by the file's magscale and the kit's lambda. The array's centre is the centre of the bounding box of all finger and dummy instances, and the finger pitch is the least spacing of neighbouring fingers along a row or a column. It prints every output's centroid and offset and fails, naming the worst output, when an offset exceeds one pitch in either axis, when an output lacks fingers, or when the netlist's xoutputK_J fingers and the array's differ.

`tclsh beibias/beibias check-symbol` does the work of `make check-symbol` in build/symbol_check. The symbol is netlisted as a primitive, as the kit's standard cells are, and the testbench includes cells/bias100n.spice by a path taken from the schematic's own folder. xschem runs with PDK=ihp-sg13g2, because the kit's xschemrc takes its models and menus from $PDK, and with XSCHEM_USER_LIBRARY_PATH set to views/, which the kit's xschemrc adds to the symbol search path. It writes a comment in place of an instance whose symbol it cannot find and still exits 0, so the check reads the netlist for the block's instance. The dc bench is run by `signoff sim` at tt, 27 °C, 1.2 V and 0.4 V on the outputs alone, and its eight currents are read from the run's log, because spec/values.csv keeps one value a row and point. In `make check-symbol` the testbench gave 91.8827 nA on every output against the bench's 91.8849 nA (−0.0024 %).

`tclsh beibias/beibias size [--workers N] [DESIGN [SIZING [REPORT]]]` chooses the counts from the design input and the tables and writes the sizing, a report of its predicted figures and, beside the report, the predicted figures at tt, 27 °C. `predict-block` with the same arguments writes only the report and the figures of the given sizing, which stays as it is. `tclsh beibias/beibias compare VALUES PREDICTED` holds those figures against signoff's spec/values.csv and fails when one is outside its factor.

`tclsh beibias/beibias block-noise [--workers N] [SIZING]` and `check-trnoise [--workers N] [SIZING]` run the block's noise checks on N cores and write build/block_noise/report.md and build/trnoise_check/report.md.

`tclsh beibias/beibias drift REPORT [FIGURE]` reads the drift of output 1 from report.json (spec.drift), runs the dc bench's supply ramp of the block's netlist at tt at −40, 27 and 125 °C and fails when the box-method drift of those three currents differs from the report's by more than 0.5 %.

`tclsh beibias/beibias datasheet [--run TEXT] REPORT SPEC_FOLDER OUT_FOLDER` writes OUT_FOLDER/bias100n_datasheet.md from signoff's report.json and the values.csv of its spec folder, with the binding and stretch rows of the limits file and of signoff/bias100n.toml, a table of the corners and four plots under OUT_FOLDER/pictures, drawn by beibias/plots.py with matplotlib. The start-up plot reads startup.data from the run of the start-up bench at the worst point of the startup_time row, and the noise plot reads spectrum1.data to spectrum8.data from the noise bench's run at tt. Both benches write these files into their run folders with wrdata, and their printed figures are the same with and without those lines on one extracted netlist (the start-up bench at ss_wcs_cold, 1.08 V and the noise bench at tt). The datasheet names signoff's version, the report's verdict and the hashes of the block's netlist and GDS among its inputs, and the commit where the report holds one; signoff 1.6c records none, which the datasheet says. `--run` adds a sentence on where the report came from.

`tclsh beibias/beibias crossings [--workers N] [NETLIST]` runs the crossing study of `make crossings` on N cores and on another netlist than cells/bias100n.spice. It writes the table also when a point fails, and then stops with a message that names the worst point.

`tclsh beibias/beibias check-model [--workers N] [MODEL [FIXTURE]]` runs the model check of `make check-model` on another model or fixture. `python3 views/fit_model.py VALUES SPECTRUM MODEL` fits the model to a values.csv of signoff and a noise spectrum and writes it, and stops when a point is missing or a line does not parse.

tests/all.tcl ends with a line "N passed, M failed". A failing case that is listed under misses: in signoff/pending is printed apart and does not fail the run.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib and tcltest | beibias and its tests |
| Magic 8.3 with the kit's ihp-sg13g2.magicrc | leaf cells, tiling, extraction in the tests |
| KLayout's Python module ($PYTHON_EXE) | the resistor layers that Magic leaves out of its GDS |
| matplotlib in the same Python | the datasheet's plots |
| ngspice 45 with the kit's .spiceinit | benches and probes |
| xschem 3.4 with the kit's xschemrc | the block's symbol and its testbench |
| netgen | LVS, run by signoff |
| signoff | the project's sign-off |
| OpenVAF (openvaf) | compiles the Verilog-A model for ngspice |
| Python 3 with numpy | the model's fit (views/fit_model.py) and its test |

signoff is the sign-off of the project. It runs the kit's DRC and LVS decks, extracts parasitics and holds the figures against the specification table in signoff/bias100n.limits.toml, a copy of the locked file. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which also lists every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| beibias/ | the Tcl package (kit, spice, sweep, tables, noise, predict, netlist, groups, route, block, blocknoise, trnoise, mismatch, drift, crossings, size), its command beibias/beibias and the Magic and KLayout steps under beibias/layout |
| design/ | the block's design input (design/bias100n.tcl), its floorplan (design/bias100n.floorplan, hand-written) and, generated by `beibias size`, its sizing, report and predicted figures |
| cells/ | leaf-cell paint scripts and their .mag views (cells/leaf), tile schematics, the tile list, the Magic scripts of the groups, arrays and top cell, and the generated block netlist, group schematics and route |
| benches/ | signoff's dc, line, noise, mc, tempco, startup and step benches; benches/probes holds the short runs behind figures in the notes |
| rules/ | the project's own layout checks: guard rings (rules/guard_check.py), the latch-up distance of rule LU.b (rules/latchup_check.py), wide-line metal spacing (rules/wide_metal_check.py) and the output array's centroids (rules/centroid.tcl); the three KLayout scripts share the GDS reading and the verdict lines of rules/layout_file.py, and their Tcl wrappers the runner of rules/script.tcl |
| views/ | the hand-over views of the block: the xschem symbol bias100n.sym with the testbench that places it (bias100n_tb.sch), the LEF abstract bias100n.lef, generated by `make lef`, the Verilog-A model bias100n.va, generated by views/fit_model.py, and the datasheet bias100n_datasheet.md with its plots under views/pictures, generated by `beibias datasheet` |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tcltest suites, tests/cases (own inputs), tests/fixtures (taken from elsewhere), tests/faults (patches) |
| doc/ | design notes and the design review table |

## Notes on CI

.ci/run checks that every tool is on the machine and installs make, git, tcl, tcllib and KLayout with apt where they are missing. Where $PYTHON_EXE lacks KLayout's Python module or matplotlib, it installs them with pip, and where pip refuses an externally managed Python it takes Debian's python3-matplotlib for the system's own Python and otherwise a venv that still sees the interpreter's modules. It stops with a message where ngspice, Magic, netgen, signoff, OpenVAF or xschem is missing, because .ci/run never installs them. Debian has no Magic package, and its ngspice (44.2) and netgen (1.5.133) are older than the builds on this machine, while the kit's Magic files ask for Magic 8.3.613 or newer.

It then builds every layout from source (`make clean`, `make`), runs `make test`, which also builds the device tables, and prints signoff/pending. make runs each recipe line through .ci/step_shell, and the summary at the end gives every line's wall and CPU time and the CPU time of the whole run, user plus system of all its children.

CI must end within 60 minutes, also on a machine of two cores. Two clean clones of commit a347c1d, run as `HOME=$(mktemp -d) CI=true bash .ci/run` on this 8-core machine with nothing else of ours running, ended with SIGNOFF PASS:

| Run | Wall time | CPU time |
|---|---|---|
| all eight cores | 730 s (12 minutes) | 50.9 CPU-minutes (user 2925.6 s, system 128.2 s) |
| held to two cores (`taskset -c 0,1 bash .ci/run`) | 1743 s (29 minutes) | 51.5 CPU-minutes (user 2973.0 s, system 115.7 s) |

doc/ci.md holds every step of both runs, what the budget of 55 CPU-minutes and 40 minutes on two cores cost, and the earlier runs.
