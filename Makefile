BEIBIAS := tclsh beibias/beibias
CONFIG := signoff/bias100n.toml
PROBES := $(basename $(notdir $(wildcard benches/probes/*.sp)))

.PHONY: all leaf tiles tables check-noise test probes clean

all: tiles

leaf:
	$(BEIBIAS) leaf

tiles: leaf
	$(BEIBIAS) tiles

# Sweeps and per-corner tables under build/tables, on every core.
tables:
	$(BEIBIAS) tables

# Predicted device noise against direct .noise runs, from the built tables.
check-noise:
	$(BEIBIAS) check-noise tests/cases/noise_devices

test: all tables
	tclsh tests/all.tcl
	$(BEIBIAS) check-noise tests/cases/noise_devices
	signoff run $(CONFIG)

# Short runs behind figures in the notes, outside CI.
probes:
	$(BEIBIAS) probe $(PROBES)

clean:
	rm -rf build
