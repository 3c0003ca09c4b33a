# Layout of bias100n

The block is laid out in three levels, each built from the sizing so that another sizing gives another layout without hand edits. The leaf cells and the test tiles are described in doc/leaf_cells.md. Every device group of the sizing is a group cell of its own, except the matched devices, which share four array cells. The top cell places the groups in three rows and routes them in channels between the rows.

`beibias groups` writes a schematic for every group cell (cells/*_group.spice and cells/*_array.spice, generated and committed) and the tiler's plan (build/groups/groups.plan), which names every member device of a cell with its leaf cell, counts and nets. `make groups` then builds the plain groups and `make arrays` the arrays, in Magic, into build/groups, and copies each GDS through the resistor-layer step to build/gds, where signoff reads it. Every cell brings its nets to Metal2 pins on its bottom edge, labelled with the block's net names, and every finger, segment and unit instance is named after its netlist instance without the leading x.

## Group cells

beibias/layout/groups.tcl builds a cell for every device of the sizing that is not in an array.

- A MOS group is a column of fingers in its series and parallel counts, joined in Metal1, with a dummy at each end and its own guard ring, ntap around PMOS and ptap around NMOS. The ring is the bulk rail. A column holds as many whole branches as keep the inside of its ring within 40 µm in height, and further branches start new columns. The tiler stops with a message naming the group when both inner dimensions of the ring would pass 40 µm, because a device in the middle would then lie more than 20 µm from the ring, the latch-up reach of LU.a and LU.b. Every group of this sizing fits in one column.
- A resistor group is a serpentine of segments joined by Metal1 heads, with a dummy segment at each end whose two heads are tied to the ptap ring (vss).
- A capacitor group is a near-square grid of cmim units with both plates joined, each plate stepped down to its Metal2 pin.
- A plan entry that names an unknown leaf cell, or a leaf with no view, stops the tiler with a message naming the group.

| Cell | Contents | Pins besides the rail | Width × height (µm) | Area (µm²) |
|---|---|---|---|---|
| core_resistor_group | 26 rhigh segments and 2 dummies | s2, vss | 44.06 × 25.06 | 1104.1 |
| ctat_stack_group | 12 NMOS in series | d3, g3, vss | 12.06 × 45.06 | 543.4 |
| ctat_follower_group | 2 NMOS in series | d4, d3, g3, vss | 12.06 × 15.06 | 181.6 |
| ctat_resistor_group | 90 rppd segments and 2 dummies | g3, vss | 140.06 × 105.06 | 14714.7 |
| ctat_core_copy_group | 4 PMOS in series | d3, g1, vdd | 16.48 × 15.48 | 255.1 |
| ctat_compensation_group | 40 cmim units, 8 × 5 | d3, vss | 89.60 × 59.80 | 5358.1 |
| core_ctat_copy_group | 8 PMOS in series | n1, d4, vdd | 16.48 × 23.48 | 387.0 |
| startup_sense_group | 8 PMOS in series | su, pb, vdd | 16.48 × 23.48 | 387.0 |
| startup_sink_group | 8 NMOS in parallel | su, vss, x2 | 12.06 × 33.06 | 398.7 |
| startup_hold_group | 1 cmim unit | su, vss | 11.20 × 15.00 | 168.0 |
| startup_pull_group | 1 PMOS | n1, su, g1, vdd | 16.48 × 9.48 | 156.2 |
| startup_push_group | 3 PMOS in series | d3, su, vdd | 16.48 × 13.48 | 222.2 |
| sink_ptat_group | 4 NMOS in series | pb, n1, vss | 12.06 × 21.06 | 254.0 |
| sink_ctat_group | 27 NMOS in series | pb, g3, vss | 12.06 × 91.06 | 1098.2 |
| filter_resistor_group | 76 rhigh segments and 2 dummies | pb, pf, vss | 120.06 × 25.06 | 3008.7 |
| filter_capacitor_group | 20 cmim units, 5 × 4 | pf, vdd | 56.00 × 48.60 | 2721.6 |

## Matched arrays

The devices that must match are placed together in four array cells, tiled from the leaf cells by beibias/layout/arrays.tcl. The counts come from the tiler's plan, which `beibias groups` writes from the sizing, so another sizing gives other arrays where it fits the pattern. Where it does not (outputs other than single stacks of four, a core block that is not square around M1, mirror counts that are unequal or odd), the build stops with a message that names the array.

`make arrays` writes the plan, builds the four cells in Magic into build/groups (GDS, .mag and a .placement record) and copies each GDS to build/gds, where signoff reads it. The schematics are the generated cells/*_array.spice.

As in the test tiles, every finger lies along x with its gate strap on top, and the fingers of a row are stacked in y at a pitch of 2 µm (PMOS) or 3 µm (NMOS). Every finger instance in the .mag is named after its netlist instance without the leading x (output3_2, line_diode_5, core_nmos_wide_4), and the dummies are dummy_1, dummy_2 and so on. Some fingers are mirrored left to right so that a stack can turn back, which shows as a transform with −1 in the .mag. The .placement file gives the centre of every channel in µm, one instance a line.

## Output array

The eight outputs and the bias-line diode share two rows of 21 slots, with a pmos_dummy below slot 1 and above slot 21 in both rows, inside one ntap ring. Output K takes slots K and 22 − K in both rows, so its centroid lies on the centre of the array in both axes. The diode takes the five middle slots of both rows. Its nine fingers leave one slot free, and we put a dummy at the middle slot of the right row, which keeps the diode's centroid on the centre along the rows and moves it 0.65 µm toward the left row, one eighteenth of the 11.68 µm between the rows.

| Slot | Left row | Right row |
|---|---|---|
| 22 | dummy_4 | dummy_5 |
| 22 − K (K = 1 to 8) | outputK_4 | outputK_3 |
| 13 | line_diode_7 | line_diode_8 |
| 12 | line_diode_6 | line_diode_9 |
| 11 | line_diode_5 | dummy_3 |
| 10 | line_diode_4 | line_diode_3 |
| 9 | line_diode_1 | line_diode_2 |
| K (K = 1 to 8) | outputK_1 | outputK_2 |
| 0 | dummy_1 | dummy_2 |

Each output runs from the ring through finger 1 on the left, across the middle to finger 2, up its own Metal2 track right of the right row to finger 3, across again to finger 4, and down its own Metal2 track left of the left row to its pin. The diode snakes through its slots with short Metal1 joins, and its last finger has its drain tied to its own gate. The gates of the outputs (pf) and of the diode (pb) have one Metal2 spine over each row, with a via on each strap of their own net, and the spines of both rows are joined on Metal3 over the bottom dummies.

| Pin | Net |
|---|---|
| pf | gates of the outputs |
| vdd | sources, ring and bulk |
| out1 to out8 | output drains |
| pb | gates and last drain of the diode |

## Core NMOS array

M1 (core_nmos_diode) sits in the centre of a block of three by three fingers, and the eight fingers of M2 (core_nmos_wide) surround it. The block's columns alternate in direction, so the channel between the first and second column carries drains (x2) and the one between the second and third carries sources (s2), beside the line from M1's source to the rail. The cascode's eight fingers stand in a row of their own on the right, with sources on the x2 track of the block's right channel and drains on their own track (g1). Every column has a dummy at each end, tied to the ptap ring, which is vss and the bulk. The tracks of one net and the gate spines of the block (n1) are joined on Metal3 below the block.

| Pin | Net |
|---|---|
| n1 | gate of M1 and M2, drain of M1 |
| vss | source of M1, ring and bulk |
| x2 | drain of M2, source of the cascode |
| s2 | source of M2 |
| g1 | drain of the cascode |
| d3 | gate of the cascode |

## PMOS mirrors

core_mirror_array and ctat_mirror_array each place the copy and the diode in one column as copy, diode, diode, copy, with a pmos_dummy at both ends, inside an ntap ring. The sources go left to the ring, the copy drains to a Metal2 track on the right, and the diode drains to their own gate straps, which one Metal1 spine joins.

| Cell | Gate and diode drain | Copy drain | Rail |
|---|---|---|---|
| core_mirror_array | g1 | n1 | vdd |
| ctat_mirror_array | d4 | d3 | vdd |


## Top cell

`make top` (or `tclsh beibias/beibias top [FLOORPLAN [PLAN [NETLIST]]]`) places the 20 group cells of the plan in the rows of design/bias100n.floorplan, routes them (beibias/route.tcl, plain Tcl), writes the route as a list of places, rectangles and labels (build/top/bias100n.route, committed as cells/bias100n.route), paints it in Magic (beibias/layout/top.tcl) and writes build/gds/bias100n.gds through the resistor-layer step. `tclsh beibias/beibias layout [SIZING [FOLDER]]` does all of it from a sizing: block netlist, group schematics and plan, group cells, arrays and top cell, in 17 s.

The floorplan is a hand-written list of rows from the top, each a list of cells from the left, so a new sizing gives a new layout as long as the same cells exist. The PMOS groups, with the output array and the filter capacitor beside it, form the top row, the resistors and the compensation capacitor the middle row, and R2 with the NMOS groups the bottom row.

| Row | Cells from the left | Width × height (µm) |
|---|---|---|
| 1 | output_array, filter_capacitor_group, startup_sense_group, ctat_core_copy_group, core_ctat_copy_group, core_mirror_array, ctat_mirror_array, startup_pull_group, startup_push_group, startup_hold_group | 246.04 × 50.24 |
| 2 | filter_resistor_group, core_resistor_group, ctat_compensation_group | 259.60 × 59.80 |
| 3 | ctat_resistor_group, sink_ctat_group, ctat_stack_group, ctat_follower_group, sink_ptat_group, startup_sink_group, core_nmos_array | 254.00 × 105.03 |

### Routing

Every pin leaves its cell on Metal2 at the bottom edge, so the cells of a row stand on one line with 3 µm between them, and each row has a channel below it.

- A Metal2 stub runs from each pin down to its net's Metal3 track (0.3 µm wide, 0.9 µm pitch, the first 1.5 µm below the row). Tracks are given from the left, each net to the highest track that is free over its span with 1 µm to spare, so nets that do not overlap share a track.
- A net with pins in more than one row climbs a Metal2 riser right of the widest row, one riser a net at 0.9 µm pitch, and its track in each channel runs out to it.
- vdd and vss pins drop below the tracks to a Metal4 strap each (1 µm wide, 2.5 µm pitch) through a Metal3 pad with a via2 and a via3 side by side. The vdd straps end on a 2 µm Metal4 spine on the left edge, the vss straps on one on the right edge, so the two rails never cross on Metal4.
- The outputs have one pin each and end in a 1 µm Metal2 stub below the output array, at the left end of the top channel.

Every port is labelled in the top cell: vdd and vss on their spines, out1 to out8 on their stubs. Every inner net that the router carries is labelled on each of its tracks (g1, n1, d3, g3, d4, pb, pf, su, x2, s2), which names the pieces of the forced nets that the start-up bench reaches in a faulted layout.

The router stops with a message that names the net or cell when a pin names a net that the netlist does not have, when a net that is not a port has pins in only one group cell, when a port has no pin, when a pin is not on its cell's bottom edge, and when the floorplan leaves out a cell of the plan or places one twice.

### Sign-off of the block

`signoff run signoff/bias100n.toml --only drc,lvs,pex,spec -j 5` in main on this floorplan passed drc (no violation), lvs (396 devices and the 10 ports match) and pex on the block, with the group cells, arrays and tiles as before. signoff's stretch row gives the block's area as 68,954 µm² (279.20 µm × 246.97 µm) against the row's 20,000 µm², and pex gives 2,289 fF of wiring. Extraction takes R and C (`parasitics = "rc"`), which splits the nets into 1,487 nodes with 2,798 resistors and 3,130 capacitors, against 301 nets in the schematic.

A sizing with ctat_follower grown from two to three fingers in series (tests/cases/grown/bias100n_grown.sizing) gives a layout of the same size. In a separate worktree, `tclsh beibias/beibias layout tests/cases/grown/bias100n_grown.sizing cells` rebuilt the schematics and the layout in 17 s, and `signoff run signoff/bias100n.toml --only drc,lvs` then passed drc and lvs on the block (397 devices) and on the grown group (three devices, 12.06 µm × 19.06 µm). This run is outside CI.

The wire capacitance of each net of a few nA, summed over the extracted capacitors on its pieces (cell wiring and top-level routing together), from the same run:

| Net | g1 | n1 | d3 | g3 | d4 | pb | pf | su | x2 | s2 | out1 | out8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Wire capacitance (fF) | 80.0 | 93.1 | 159.3 | 77.1 | 88.8 | 156.2 | 177.3 | 77.4 | 21.3 | 44.0 | 9.6 | 7.6 |

The architecture puts the loss of phase margin at about a degree per 100 fF on g3 and d4. The step bench (doc/bias100n.md, Compensation) found the least margin after extraction at 58.9° (ss_bcs_cold, −40 °C) against 58.4° on the schematic with its earlier ramped form, because d3 gains more wiring than g3 and d4.

### Area

| Part | Area (µm²) |
|---|---|
| Group cells and arrays | 34,518 |
| Rows beside and above shorter cells (three rows, 215.07 µm high, over the widest row's 259.60 µm) | 21,314 |
| Channels (31.90 µm in all, over 259.60 µm) | 8,281 |
| Vdd spine on the left, risers and vss spine on the right (19.60 µm wide) | 4,841 |
| Block | 68,954 |

R2 alone (ctat_resistor_group, 14,715 µm²) sets the bottom row's height of 105 µm, and most of the space over the NMOS groups beside it is empty. The capacitor arrays (8,080 µm²) set the other two rows. The area goes down mainly by a change of the circuit (a shorter R2 or a MOS capacitor for the compensation of d3), which the sizing weighs next, and then by a floorplan that stacks short cells within a row.

![Block](pictures/bias100n.png)

The picture is generated by beibias/layout/picture.py from build/gds/bias100n.gds (`make pictures`).

### Simulation time after extraction

The extracted netlist is about five times the schematic's size, and ngspice's default solver (Sparse 1.3) slows down far more than that. One start-up run (0.8 ms, ss_wcs_cold, 1.08 V, one core) on the extraction of the first floorplan took the times below. The Sparse runs are `signoff sim signoff/bias100n.toml startup --corner ss_wcs_cold --at vdd=1.08 -j 1`, with and without `--schematic`, and the KLU runs are the same decks run again in ngspice with `.option klu` added.

| Netlist | Sparse 1.3 | KLU |
|---|---|---|
| Schematic | 33 s | 25 s |
| Extracted | 1,368 s | 51 s |

An extracted dc run took 24 s on Sparse and 8 s on KLU. The dc, line, mc, tempco and start-up benches therefore set `.option klu`. KLU has no absolute pivot tolerance, and in the first clean-clone CI with the layout (commit 654983e) the dc bench's op at 0 V failed with a singular matrix at a node between rppd segments in all six runs at ss_bcs_cold, −40 °C, an error that the same decks on the extraction in main had not shown. The dc, line, mc and tempco benches now add a shunt of 1e15 Ω from every node to ground (`rshunt`, about 1 fA a node), with which the six decks of that extraction ran (117.69 nA at 1.08 V and 0.2 V out, against 117.69 nA on Sparse without the shunt). The start-up bench has no shunt, so that only the block's own start-up lifts it from the forced state. The noise bench cannot, because ngspice refuses .noise with KLU. On Sparse its op spent minutes in a failing Newton iteration and gmin stepping before source stepping found the point, so the noise bench goes straight to source stepping (`.option noopiter gminsteps=0`), and its run of eight outputs on the extracted block took 70 s against 15 minutes before.

These times set the CI budget, which doc/ci.md keeps with every step's wall and CPU time.

## Checks of our own

- `beibias guard-check` (rules/guard_check.py in KLayout's Python) finds every MOS gate (GatPoly over Activ) in a GDS and holds it inside a closed ring of its own tap kind: ntap (Activ in NWell without pSD) around a gate in NWell, ptap (Activ under pSD outside NWell) around a gate outside it. A ring is closed when its merged tap shapes form a polygon with a hole that holds the gate. Planted layouts in tests/cases/guard_check, written by small KLayout scripts at test time, fail for a missing segment, a gap of one grid step, pieces that meet only at a corner, the wrong tap kind and a device beside its ring.
- `beibias latchup-check` (rules/latchup_check.py in KLayout's Python) holds every part of the N+ Activ outside a well within 20 µm of a substrate tie, rule LU.b, by true distance. Its figure is the farthest N+ point's distance from its nearest tie, with the place of that point. Planted layouts in tests/cases/latchup pass at 19.9 µm and fail at 20.1 µm, fail 15 µm off in both axes (21.21 µm) and fail without a tie. A long strip and an L with a tie at one end fail at their far parts, and N+ areas at 12 and 18 µm (and at 12 and 25 µm) name the farther one in either order. The figure of one case is held within 0.02 µm of the distance from its far N+ corner to the tie's near corner.
- `beibias wide-metal-check` (rules/wide_metal_check.py in KLayout's Python) takes the wide part of every merged metal shape by sizing it down and up by half the rule's width, and measures the space from that part to any metal of the same layer facing it, its own shape across a notch included. Only the part of a facing run that has a wide line on one side and no metal in between counts, and it must be longer than the rule's run. Planted layouts in tests/cases/wide_metal, written by small KLayout scripts at test time, fail for a space 0.01 µm under the limit of each rule and pass for the limit and 0.01 µm above it, for a run of exactly the threshold and for a line of exactly the rule's width. A 0.35 µm line at 0.21 µm from its neighbour over 2 µm fails on Metal1 and is not wide on Metal2, and two spaces past a rule name the less in either order.
- `beibias centroid-check` (rules/centroid.tcl) reads the output array's .mag, puts every finger at the centre of its box under its transform and holds the centroid of every output's fingers within one finger pitch of the centre of all fingers and dummies, in both axes. The finger pitch is the least spacing of neighbouring fingers along a row or a column, 2 µm here. Planted .mag files in tests/cases/centroid fail for one finger moved, and two outputs with unequal offsets name the worse one in either order.

`make test` runs all four on the built cells. Run in main with `make guard-check centroid-check` on the cells of this sizing, the guard check passed on all 16 cells with MOS devices (tiles, groups and arrays) and left out the 9 without, and every output of the array lies on the array's centre (offset 0.000 µm). `beibias latchup-check` on the block and the 20 group cells and arrays built in main (the files that `make latchup-check` reads) passed every cell in 1.7 s. The block's farthest N+ point lies 16.00 µm from a tie, inside the core NMOS array at the place of that cell's own figure of 16.00 µm. The five NMOS group cells have a figure of 5.50 µm, and the other 14 cells have no N+ outside a well.

The wide-line rules are these.

| Rule | Layers | Wide line wider than (µm) | Parallel run above (µm) | Least space (µm) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 | 1 | 0.22 |
| Mn.e | Metal2 to Metal5, each | 0.39 | 1 | 0.24 |
| Mn.f | Metal2 to Metal5, each | 10 | 10 | 0.6 |
| TM2.bR | TopMetal2 | 5 | 50 | 5 |

The kit's M1.f (0.6 µm beside Metal1 wider than 10 µm over more than 10 µm) is not among them. The kit's deck leaves the inductor area out of TM2.bR, and this check does not, because the block has no inductor and no TopMetal2.

Run as `tclsh beibias/beibias wide-metal-check build/gds/bias100n.gds build/gds/*_group.gds build/gds/*_array.gds` on the GDS under build/gds in main at commit 62bf4b3, the check passed on all 21 cells in 1.1 s. The least spaces beside a wide line were these.

| Cells | M1.e | Mn.e | Mn.f |
|---|---|---|---|
| bias100n | 1.190 µm | 1.800 µm (Metal5) | none within 12 µm |
| core_resistor_group, ctat_resistor_group | 1.190 µm | no wide line | no wide line |
| filter_resistor_group | 1.690 µm | no wide line | no wide line |
| ctat_compensation_group, filter_capacitor_group, startup_hold_group | no wide line | 1.800 µm (Metal5) | none within 12 µm |
| the other 10 group cells and the 4 arrays | no wide line | no wide line | no wide line |

No cell has TopMetal2.

## Sign-off of the cells

`signoff run signoff/bias100n.toml --only lock,rebuilt,drc,lvs,pex` in main passes drc, lvs (pins and device sizes) and pex on the five tiles, the four arrays and the 16 group cells, 25 cells in 16 s of checks, and holds the 20 group schematics equal to the ones just built. The areas are that run's area figures.

| Cell | Width × height (µm) | Area (µm²) | Devices in LVS |
|---|---|---|---|
| output_array | 36.48 × 50.24 | 1832.8 | 41 |
| core_nmos_array | 36.06 × 34.03 | 1227.1 | 17 |
| core_mirror_array | 16.48 × 16.24 | 267.6 | 4 |
| ctat_mirror_array | 16.48 × 16.24 | 267.6 | 4 |

The 16 group cells take 30,959 µm² and the four arrays 3,595 µm², 34,554 µm² in all before placement and routing. The architecture estimated about 27,000 µm² of devices and 35,000 to 45,000 µm² with rings, dummies and channels. R2 (ctat_resistor_group, 14,715 µm²) and the two capacitor arrays (8,080 µm²) take two thirds of it, and the cells alone are already above the 20,000 µm² of the stretch row.

![Output array](pictures/output_array.png)

The picture is generated by beibias/layout/picture.py from build/gds/output_array.gds (`make pictures`).

## Tests

tests/arrays.test holds the slot map of the output array without Magic (mirrored pairs, every slot used once, one series path for the diode at nine, ten and seven fingers) and stops on outputs of three or five fingers, unequal mirror counts in both orders, a missing plan and a garbled one. It also builds the four arrays from a plan of the committed sizing and from one with outputs of three fingers, which must stop with the array's name. tests/groups.test holds the devices and instance lines of all group schematics together equal to those of the block netlist, also for a sizing with one more finger in series, and every group cell in signoff's library list. tests/groups_layout.test builds four plain groups in Magic and counts their extracted devices, dummies and pins, folds a 14 × 4 group into four columns, and stops on a group too large for its ring, an unknown leaf, a leaf without a view, a garbled plan and a missing one.

tests/route.test reads planted .mag views (tests/cases/route) at both Magic scales and with a placed cell, through the .mag reader that the centroid check uses, holds the box of every built group cell inside its GDS box (KLayout) with at most 0.05 µm of implant past it, and routes a planted two-row block whose tracks, risers, box and labels are derived from the cell sizes in the test's comments. Track sharing is held at a gap of exactly 1 µm and at 0.99 µm, and with overlapping spans in both orders. The router must stop on a net with a pin in one cell, a pin on a net that the netlist lacks, a pin above the bottom edge, a floorplan that leaves out a cell or places one twice, a garbled floorplan, a garbled view, a missing one and a pin off Metal2.
