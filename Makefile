SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check signoff square gmid clean gds picture powerup logic flow curves plots yield sweep attribution noise crossed

all: build/trim_latch.spice gds

build/trim_latch.spice: rtl/trim_latch.sv logic/synth.tcl logic/netlist.py
	$(PYTHON) logic/netlist.py $@

# the drawn gyrator, from the kit's PCells at the sizes in the cells
gds: build/gds/gyrator.gds

build/gds/gyrator.gds: $(wildcard layout/*.py) cells/gm_unit.spice cells/degeneration.spice cells/cmfb.spice cells/gyrator.spice
	$(PYTHON) -m layout.gyrator gyrator --gds build/gds --pcells build/layout

# the layout picture in doc/, drawn from the GDS in the kit's layer colours
picture: gds
	$$PYTHON_EXE -m layout.picture build/gds/gyrator.gds doc/gyrator_layout.png

# unit tests, every sign-off configuration side by side, the open rows, and pytest's count again to close the log
check: all
	@mkdir -p build
	@set -o pipefail; $(PYTHON) -m pytest -q 2>&1 | tee build/pytest.log; echo $$? > build/pytest.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/$$name.signoff.log build/$$name.signoff.status; \
		(signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/$$name.signoff.log; \
		test "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 || status=1; \
	done; echo $$status > build/signoff.status
	@echo "signoff/pending:"; cat signoff/pending
	@echo "pytest: $$(grep -oE '[0-9]+ passed' build/pytest.log | tail -1 | cut -d' ' -f1) passed, $$(grep -oE '[0-9]+ failed' build/pytest.log | tail -1 | cut -d' ' -f1 | grep . || echo 0) failed"
	@test "$$(cat build/pytest.status)" = 0 && test "$$(cat build/signoff.status)" = 0

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# almpi with the square carrier at typical
square: all
	signoff sim signoff/almpi.toml square --corner typ

gmid:
	$(PYTHON) design/gmid.py

clean:
	rm -rf build

# the power-up run at every corner, kept out of CI because each corner takes about 12 minutes
powerup: all
	signoff run signoff/long/powerup.toml

# trim_latch in Icarus, and through the stock OpenROAD flow
logic:
	$(PYTHON) -m benches.logic

flow:
	logic/flow.sh

# the datasheet's curves at every corner, two at a time (about 13 minutes), then their records and trim table
CURVES_RUN := signoff sim signoff/long/curves.toml curves --corner typ,slow,fast,slow_cold -j 2

curves: all
	$(CURVES_RUN)
	$(PYTHON) -m doc.collect build/signoff/curves.sim.curves --command "$(CURVES_RUN)"

# the datasheet's pictures from doc/records, naming every record that is missing
plots:
	$(PYTHON) -m doc.plots

# the model's 10,000 mismatch draws at slow_cold, holding the slow code
yield: all
	$(PYTHON) -m model.records yield

# the model's output and THD against carrier amplitude and duty cycle, every corner
sweep: all
	$(PYTHON) -m model.records sweep

# the model's third-harmonic share of each unit group at the cold corners, beside the square bench's rejection
attribution: all
	$(PYTHON) -m model.records attribution

# the model's output noise at typ and slow, an estimate from .noise
noise: all
	$(PYTHON) -m model.records noise

# the whole circuit and the shortest benches at the crossed corners, outside CI (about 40 minutes on 8 cores)
crossed: all
	signoff run signoff/long/crossed.toml
