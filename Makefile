# ------------------------------------------------------------------
# Makefile
# Thrum simulation, tests and sign-off
# ------------------------------------------------------------------

SIGNOFF        ?= signoff
PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG         := signoff/thrum.toml
CONFIGS        := $(wildcard signoff/*.toml)
CORNERS        := tt ss_cold ss_hot ff_hot
CROSSING       := ff_hot_low_vdd,ss_cold_rc_low,tt_rc_high,tt_rc_low,ff_cold_high_vdd,ss_hot_ibias_low,ff_cold_ibias_high

# whole-circuit benches at typical; offset and PSRR without mismatch here
MAIN           := function settle thd power startup offset budget model logic
BLOCKS         := switch_ron phase_timing ota_op ota_gain
WHOLE          := function loop

comma := ,
space := $(subst ,, )

.PHONY: sim test pytest signoff layout plot datasheet blocks crossings logic flow linearity clean

# ------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------
# every bench runs and every table is printed before a miss stops make
sim: layout
	@failed=""; \
	for bench in $(MAIN); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || failed="$$failed $$bench"; \
	done; \
	for bench in $(MAIN); do \
	  echo; echo "$$bench"; \
	  cat build/signoff/thrum.sim.$$bench/spec/table.md || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo; echo "missed or failed:$$failed"; exit 1; fi

# ------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------
layout:
	$(KLAYOUT_PYTHON) layout/thrum_core.py build/gds/thrum_core.gds

plot: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py build/gds/thrum_core.gds doc/thrum_core.png

# curves and tables from the last whole sign-off run of each configuration
datasheet:
	env PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/thrum/spec doc/plots \
	  --source "signoff run on commit $(REVISION)"
	@for name in thrum thrum_core thrum_core_rc; do \
	  $(PYTHON) doc/characteristics.py signoff/$$name.toml build/signoff/$$name \
	    doc/tables/characteristics/$$name.rst --source "signoff run on commit $(REVISION)" || exit 1; \
	done

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, because the drawn core's few runs
# fill the cores that the main configuration leaves idle near its end
signoff:
	@mkdir -p build
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  cat build/signoff-$${run#*:}.log; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# Block benches, recorded in the design notes
# ------------------------------------------------------------------
# every corner, then once at the crossings of the specification's ranges;
# a missed row is recorded, not a stop, and the tables fail on any figure
# that a run did not print
REVISION := $(shell git rev-parse --short HEAD 2>/dev/null)

blocks:
	-$(SIGNOFF) sim $(CONFIG) $(BLOCKS) --corner $(subst $(space),$(comma),$(CORNERS)) --schematic --out build/blocks
	$(PYTHON) doc/tables.py build/blocks/spec $(subst $(space),$(comma),$(CORNERS)) doc/tables/blocks \
	  --source "make blocks on commit $(REVISION)"

crossings: layout
	-$(SIGNOFF) sim benches/crossings.toml $(BLOCKS) --corner $(CROSSING) --schematic --out build/crossings/blocks
	$(PYTHON) doc/tables.py build/crossings/blocks/spec $(CROSSING) doc/tables/crossings \
	  --source "make crossings on commit $(REVISION)"
	-$(SIGNOFF) sim benches/crossings.toml $(WHOLE) --corner $(CROSSING) --out build/crossings/whole

# ------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------
logic:
	$(PYTHON) -m thrum.logic --out build/logic

flow:
	flow/run.sh build/flow

# ------------------------------------------------------------------
# Model linearity at typical
# ------------------------------------------------------------------
# the bench runs its own block simulations and prints the ramp's INL in
# LSB of 10 bits and the 4096-sample spectrum
linearity: layout
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt -j 2 --out build/linearity

clean:
	rm -rf build
