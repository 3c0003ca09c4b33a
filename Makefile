BEIBIAS := tclsh beibias/beibias
CONFIG := signoff/bias100n.toml
PROBES := $(basename $(notdir $(wildcard benches/probes/*.sp)))

.PHONY: all leaf tiles tables test probes clean

all: tiles

leaf:
	$(BEIBIAS) leaf

tiles: leaf
	$(BEIBIAS) tiles

# Sweeps and per-corner tables under build/tables, on every core.
tables:
	$(BEIBIAS) tables

test: all tables
	tclsh tests/all.tcl
	signoff run $(CONFIG)

# Short runs behind figures in the notes, outside CI.
probes:
	$(BEIBIAS) probe $(PROBES)

clean:
	rm -rf build
