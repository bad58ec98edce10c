# ----------------------------------------------------------------------------
# Makefile     build, benches and sign-off of txpll
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
SIM      = build/signoff/txpll.sim

.PHONY: all build test pytest signoff loop vco-plot unit clean

all: build

build:
	$(PYTHON) -m compileall -q txpll tests

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
loop:
	signoff sim signoff/txpll.toml loop --corner $(CORNER) --samples 0
	$(PYTHON) -m txpll.plots lock $(SIM).loop/spec/loop/$(CORNER) doc/lock_transient.png

vco-plot:
	signoff sim signoff/txpll.toml vco --corner tt --samples 0
	$(PYTHON) -c "from txpll.benches.vco import plot_tuning; plot_tuning('$(SIM).vco/spec/vco/tt/vco_tuning.csv', 'doc/vco_tuning.png')"

# unit decks include corner.spice from their run folder
unit:
	@mkdir -p build/unit
	@printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n' "$${PDK_ROOT:-/opt/pdk}" > build/unit/corner.spice
	@for deck in bench/unit/*.spice; do \
	    echo "== $$deck"; (cd build/unit && ngspice -b ../../$$deck) > build/unit/$$(basename $$deck .spice).log 2>&1 \
	        && grep -E '^[a-z_0-9]+ *= ' build/unit/$$(basename $$deck .spice).log || { echo "FAILED $$deck"; exit 1; }; \
	done

clean:
	rm -rf build
