# Matched arrays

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

## Sign-off

`signoff run signoff/bias100n.toml --only drc,lvs,pex -v` passes drc, lvs and pex on all four arrays and the five tiles. The areas are that run's area figures, and width and height are the bounding boxes of the GDS in build/gds, pins included.

| Cell | Width × height (µm) | Area (µm²) | Devices in LVS |
|---|---|---|---|
| output_array | 36.48 × 50.24 | 1832.76 | 41 |
| core_nmos_array | 36.06 × 34.03 | 1227.12 | 17 |
| core_mirror_array | 16.48 × 16.24 | 267.64 | 4 |
| ctat_mirror_array | 16.48 × 16.24 | 267.64 | 4 |

tests/arrays.test holds the slot map of the output array without Magic (mirrored pairs, every slot used once, one series path for the diode at nine, ten and seven fingers) and stops on outputs of three or five fingers, unequal mirror counts in both orders, a missing plan and a garbled one. It also builds the four arrays from a plan of the committed sizing and from one with outputs of three fingers, which must stop with the array's name.
