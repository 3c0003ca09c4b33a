BEIBIAS := tclsh beibias/beibias
CONFIG := signoff/bias100n.toml
PROBES := $(basename $(notdir $(wildcard benches/probes/*.sp)))

TABLES := build/tables/unit/sg13_lv_pmos_tt_27.table
SIZING := build/size/bias100n.sizing

.PHONY: all leaf tiles groups arrays top lef pictures size netlist tables check-noise check-trnoise check-block check-step check-startup guard-check latchup-check wide-metal-check centroid-check check-model check-symbol datasheet test probes characterise crossings clean

all: size tiles netlist groups arrays top lef

leaf:
	$(BEIBIAS) leaf

tiles: leaf
	$(BEIBIAS) tiles

# The matched arrays from the plan that the groups target writes.
arrays: groups
	$(BEIBIAS) array-cells build/groups/groups.plan

# The block from the floorplan, the group cells and the nets of the netlist.
top: arrays netlist
	$(BEIBIAS) top design/bias100n.floorplan build/groups/groups.plan build/cells/bias100n.spice

# LEF abstract of the top cell; views/bias100n.lef is the committed copy.
lef: top
	$(BEIBIAS) lef build/top/bias100n.mag build/views/bias100n.lef

# Sweeps and per-corner tables under build/tables, on every core, when missing.
$(TABLES):
	$(BEIBIAS) tables

tables: $(TABLES)

# Sizing from the design input and the tables; design/bias100n.sizing,
# .report and .predicted are the committed copies.
$(SIZING): $(TABLES) design/bias100n.tcl beibias/size.tcl
	$(BEIBIAS) size design/bias100n.tcl $(SIZING) build/size/bias100n.report

size: $(SIZING)

# Group schematics and the tiler's plan from the sizing, then the group cells
# under build/gds; cells/*_group.spice are the committed copies.
groups: leaf $(SIZING)
	$(BEIBIAS) groups $(SIZING) build/cells build/groups/groups.plan
	$(BEIBIAS) group-cells build/groups/groups.plan

# Block netlist from the sizing; cells/bias100n.spice is the committed copy.
netlist: $(SIZING)
	$(BEIBIAS) netlist $(SIZING) build/cells/bias100n.spice

# Predicted device noise against direct .noise runs and the block's own, from the built tables.
check-noise:
	$(BEIBIAS) check-noise tests/cases/noise_devices
	$(BEIBIAS) block-noise design/bias100n.sizing

# Transient noise of the block's largest sources against its .noise run, outside CI.
check-trnoise:
	$(BEIBIAS) check-trnoise design/bias100n.sizing

# Headroom, loop gain, ringing, start-up current and PTAT current of the schematic.
check-block:
	$(BEIBIAS) check-block design/bias100n.sizing

# The step bench on the schematic at every corner at -40, 27 and 125 C, its
# margins against the loop-gain runs of check-block.
check-step:
	signoff sim $(CONFIG) step --schematic -j $$(nproc) --out build/step_check
	$(BEIBIAS) check-step build/block_check/loops.csv build/step_check/spec/values.csv

# Final current of the start-up bench's ramp against the dc bench, at tt and ss_wcs_cold.
check-startup:
	$(BEIBIAS) check-startup

# Every MOS device of each GDS under build/gds inside a closed ring of its own
# tap kind; GDS without a MOS device are named and left out.
guard-check:
	$(BEIBIAS) guard-check --skip-without-mos build/gds/*.gds

# Every part of the N+ outside a well within 20 um of a substrate tie (rule
# LU.b), in the block and every group cell and matched array.
latchup-check:
	$(BEIBIAS) latchup-check build/gds/bias100n.gds build/gds/*_group.gds build/gds/*_array.gds

# Space beside every wide metal line of the block and of every group cell.
wide-metal-check:
	$(BEIBIAS) wide-metal-check build/gds/bias100n.gds build/gds/*_group.gds build/gds/*_array.gds

# Centroid of every output's fingers within one finger pitch of the output
# array's centre, and every output finger of the block's netlist in the array.
centroid-check:
	$(BEIBIAS) centroid-check --netlist cells/bias100n.spice build/groups/output_array.mag

# The Verilog-A model compiled by OpenVAF against the extracted block's dc
# and noise figures at tt, ff_wcs_hot and ss_bcs_cold.
check-model:
	$(BEIBIAS) check-model --workers 2

# The symbol's testbench netlisted by xschem and run in ngspice at tt, its
# eight output currents within 0.1 % of the dc bench's at the same point.
check-symbol:
	$(BEIBIAS) check-symbol

# The datasheet and its plots from signoff's report and values, into build/views.
datasheet:
	$(BEIBIAS) datasheet build/signoff/bias100n/report.json build/signoff/bias100n/spec build/views

test: all
	tclsh tests/all.tcl
	$(BEIBIAS) check-noise tests/cases/noise_devices
	$(BEIBIAS) block-noise design/bias100n.sizing
	$(BEIBIAS) check-block design/bias100n.sizing
	signoff sim $(CONFIG) step --schematic -j $$(nproc) --out build/step_check
	$(BEIBIAS) check-step build/block_check/loops.csv build/step_check/spec/values.csv
	$(BEIBIAS) check-startup
	$(BEIBIAS) guard-check --skip-without-mos build/gds/*.gds
	$(BEIBIAS) latchup-check build/gds/bias100n.gds build/gds/*_group.gds build/gds/*_array.gds
	$(BEIBIAS) wide-metal-check build/gds/bias100n.gds build/gds/*_group.gds build/gds/*_array.gds
	$(BEIBIAS) centroid-check --netlist cells/bias100n.spice build/groups/output_array.mag
	$(BEIBIAS) check-model --workers 2
	$(BEIBIAS) check-symbol
	signoff run $(CONFIG)
	$(BEIBIAS) check-model --workers $$(nproc) views/bias100n.va build/signoff/bias100n/spec/values.csv
	$(BEIBIAS) spread build/signoff/bias100n/report.json iout
	$(BEIBIAS) mismatch build/signoff/bias100n/report.json mismatch
	$(BEIBIAS) drift build/signoff/bias100n/report.json
	$(BEIBIAS) compare build/signoff/bias100n/spec/values.csv build/size/bias100n.predicted
	$(BEIBIAS) datasheet build/signoff/bias100n/report.json build/signoff/bias100n/spec build/views

# Pictures of the layout in doc/pictures.
pictures: top
	$(PYTHON_EXE) beibias/layout/picture.py build/gds/output_array.gds doc/pictures/output_array.png 600 800
	$(PYTHON_EXE) beibias/layout/picture.py build/gds/bias100n.gds doc/pictures/bias100n.png 1000 880

# Short runs behind figures in the notes, outside CI.
probes:
	$(BEIBIAS) probe $(PROBES)

# 300 mismatch samples of the mc bench at tt, seeds 1 to 300, outside CI.
characterise:
	signoff sim $(CONFIG) mc --schematic --samples 300 -j 2
	$(BEIBIAS) mismatch-budget build/signoff/bias100n.sim.mc/spec/values.csv

# The dc bench at every process, resistor and capacitor corner, at both ends of
# the temperature, supply and output ranges (360 runs), outside CI.
crossings:
	$(BEIBIAS) crossings

clean:
	rm -rf build
