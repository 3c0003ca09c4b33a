# Leaf cells

Every layout of the project is tiled from nine leaf cells, painted by Magic Tcl scripts in cells/leaf. Each script writes its .mag views beside itself, stamps them with the script's name in the `generator` property and refuses to save a cell that Magic's DRC flags. The unit sizes live in one table (beibias/layout/leaf.tcl), which the paint scripts and the tiler both read.

| Cell | Device | Unit | Value at tt, 27 °C |
|---|---|---|---|
| pmos_finger | sg13_lv_pmos | W 1 µm, L 10 µm, contacts at both ends, gate strap on Metal1 over the channel, own NWell | stack of four at 100 nA: gm/ID 6.51 per volt, VSG 0.632 V |
| pmos_dummy | sg13_lv_pmos | pmos_finger with gate, source and drain joined on Metal1 | |
| nmos_finger | sg13_lv_nmos | W 2 µm, L 5 µm, otherwise as pmos_finger | one finger at 100 nA: gm/ID 25.9 per volt, VGS 0.200 V |
| nmos_dummy | sg13_lv_nmos | nmos_finger with its terminals joined | |
| rhigh_segment | rhigh | w 0.5 µm, l 20 µm, one contact row at each end | 65.08 kΩ |
| rppd_segment | rppd | w 0.5 µm, l 100 µm | 50.92 kΩ |
| cmim_unit | cap_cmim | 10 µm by 10 µm, bottom plate Metal5, top plate TopMetal1 | 151.6 fF |
| ntap_segment | ring piece | 2 µm by 0.5 µm ntap in NWell, Metal1 along its length | |
| ptap_segment | ring piece | 2 µm by 0.5 µm ptap, Metal1 along its length | |

The values come from benches/probes/leaf_units.sp (`make probes`). tests/leaf.test runs the same deck and holds the resistor and capacitor values within 1 % of the kit's model equations: rsh·l/(w + 2·xw) + 2·rc/w for the resistors (xw of −0.04 µm and rc of 80 Ω·µm for rhigh, +0.006 µm and 35 Ω·µm for rppd) and 1.5 fF/µm² with 0.04 fF/µm of edge for cap_cmim.

## Choice of units

- **PMOS finger.** The outputs need gm/ID of 5 to 8 at about 100 nA with a large gate area, and the kit's models stop at L of 10 µm. A series stack of four 1 µm by 10 µm fingers has 40 µm² of gate and sits at gm/ID 6.5. The width of 1 µm is the floor set by the per-finger width error of the kit (design review, finding R8). The bias-line diode and the core's PMOS mirror use the same finger, so all PMOS devices match.
- **NMOS finger.** The core pair runs in weak inversion, where one finger at 100 nA gives gm/ID 25.9. K = 8 makes M2 eight fingers in parallel, and the summing sinks are stacks of the same finger. The 2 µm width keeps the per-finger width error at half the PMOS share.
- **rhigh segment.** R1 of 0.7 to 1 MΩ takes 11 to 15 segments, so R1 can be set in steps of 7 to 9 %, and R_f of 5 MΩ takes 77. The width is the kit's minimum (Rhi.a).
- **rppd segment.** R2 of 1.5 to 3 MΩ takes 30 to 59 segments. A long segment keeps the number of contacts and joins down in the largest part of the block.
- **cmim unit.** C_f of 3 pF takes 20 units.
- **Guard-ring segments.** A 2 µm pitch puts a contact row in every piece, far inside the 6 µm of LU.c and LU.d, and lets a ring follow its content closely.

## Test tiles

A finger has no tap of its own, so it fails LU.a and LU.b and leaves an untapped NWell in LVS (design review, finding R4). The leaf cells are therefore signed off inside five test tiles, built by beibias/layout/tile.tcl from cells/tiles.tcl. Their schematics (cells/tile_*.spice) are written apart from the layout.

| Tile | Contents | Ports | Area |
|---|---|---|---|
| tile_pmos | two branches of two pmos_finger in series, a pmos_dummy below and above, ntap ring | d, g, s, vdd | 255.11 µm² |
| tile_nmos | the same with nmos_finger, nmos_dummy and a ptap ring | d, g, s, vss | 253.98 µm² |
| tile_rhigh | four rhigh_segment in series inside a ptap ring | a, b, vss | 201.98 µm² |
| tile_rppd | four rppd_segment in series inside a ptap ring | a, b, vss | 846.78 µm² |
| tile_cmim | two by two cmim_unit in parallel | top, bot | 501.76 µm² |

The areas are the figures of `signoff run signoff/bias100n.toml` in the .ci/run named in the README. drc, lvs and pex pass on all five tiles there.

In a MOS tile the fingers stand in one column. The fingers of a branch alternate their entry side, so each inner node of a stack is a short Metal1 join, and source and drain leave on Metal2 buses beside the column. The gate straps meet on a Metal1 spine, and the dummies are tied to the ring, which is also the bulk rail. Every port is labelled on metal in the tile itself, because Magic attaches a label only to paint of its own cell.

## Notes on the kit

- Magic writes rhigh and rppd without EXTBlock and rhigh without nSD. beibias/layout/resistor_layers.py adds both over the segment's pSD area in the GDS, which is then signed off.
- The kit's deck wants the contact cut of a resistor head exactly 0.20 µm from the SalBlock edge (Rhi.d and Rppd.c give it as minimum and maximum), so the heads are drawn to that number.
- Magic stamps each save with the time. The paint scripts write a fixed stamp, so that signoff's rebuilt check can hold the committed views equal to the ones painted in the build.
