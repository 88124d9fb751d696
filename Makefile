# cuneslope

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR := /tmp
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: law test scripts rules-test drawn-test plots-test rules coupling cfg cfg-update signoff crossings model-sweep layout layout-draw layout-plot plots clean

# main job: the law at the typical corner, through the drawn core
law: layout
	signoff sim signoff/cuneslope.toml law --corner tt

# everything CI runs
test: scripts rules-test drawn-test plots-test cfg layout rules signoff

scripts:
	tclsh tests/all.tcl

# the project's own layout rule measurements
rules-test:
	$(PYTHON) tests/rules_test.py

# the drawn core's matching and supply measurement
drawn-test:
	$(PYTHON) tests/drawn_test.py

# the datasheet plot script
plots-test:
	$(PYTHON) tests/plot_test.py

# LU.b and wide-metal spacing on the drawn core (after make layout)
rules:
	$(PYTHON) layout/rules.py lub build/layout/core.gds core
	$(PYTHON) layout/rules.py space build/layout/core.gds core

# gate netlist of the range decoder, rebuilt for comparison with the committed one
cfg:
	mkdir -p build/cfg
	CFG_SPICE=build/cfg/cfg.spice yosys -q -c scripts/synth_cfg.tcl

cfg-update:
	yosys -q -c scripts/synth_cfg.tcl

# core.toml reads the drawn core. The configurations run side by side, each in its own
# build/signoff/NAME, so that the short ones finish while cuneslope.toml's ripple bench runs;
# each log is printed whole when its run ends, and any run that fails fails the target.
signoff: layout cfg
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$config:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
		pid=$${entry%%:*}; rest=$${entry#*:}; config=$${rest%%:*}; name=$${rest#*:}; \
		if wait $$pid; then result=0; else result=$$?; status=1; fi; \
		echo "signoff run $$config (exit $$result)"; cat build/signoff-$$name.log; \
	done; \
	exit $$status

# core layout: Magic draws it from the kit's generators, then the rppd implants are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic goes on after a script error and exits 0, so its log decides. The layout fault of
# signoff/core.toml builds with layout-draw, because Magic's own DRC refuses a missing tie
# strip, and the fault is there to test the project's LU.b measurement.
layout: layout-draw
	@grep -q '^core: Magic DRC 0 rules broken' build/layout/magic.log || { echo "layout: Magic DRC is not clean"; exit 1; }

layout-draw:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null > magic.log 2>&1; \
		status=$$?; cat magic.log; exit $$status
	@if grep -E '^Error|Error parsing' build/layout/magic.log; then echo "layout: Magic reported an error"; exit 1; fi
	@grep -q '^core: wrote core.gds' build/layout/magic.log || { echo "layout: Magic wrote no GDS"; exit 1; }
	$(PYTHON) layout/rppd_implant.py build/layout/core.gds

# capacitance from VDD to the rectifier inputs, the mirror's diodes and S in the extracted core
coupling: layout
	signoff extract signoff/core.toml core
	$(PYTHON) layout/coupling.py build/extracted/core.spice core

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/layout/core.gds doc/core_layout.png

# Datasheet curves in doc/ from a whole signoff run, or from RUN=DIR of signoff sim --out DIR.
# The script needs matplotlib, which .ci/setup installs.
RUN ?= build/signoff/cuneslope
NOTE ?=
plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc --samples 100 --note "$(NOTE)"

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot_low ff_cold_high ff_hot_low ff_hot_wcs ss_cold_bcs
CROSSING_BENCHES := law replicas codes powerup loop_vtoi loop_iref loop_summer loop_fold loop_rectifier

# A missed row makes signoff sim exit 1, and the table records it, so the loop goes on;
# a run that wrote no table fails in scripts/crossings.tcl.
crossings:
	@for corner in $(CROSSINGS); do \
		echo "crossing $$corner"; \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --schematic --samples 0 --out build/crossings/$$corner || true; \
	done
	tclsh scripts/crossings.tcl build/crossings $(CROSSINGS) > doc/crossings.md

# the model's law at every range and breakpoint code in 1 mV steps, outside CI
# signoff sim exits 1 when a row is missed, which must not stop the record, so the parameter
# file decides: scripts/model.tcl fails when the run wrote none.
MODEL_CORNER ?= tt

model-sweep: layout
	rm -rf build/model_sweep
	signoff sim signoff/cuneslope.toml model --corner $(MODEL_CORNER) --out build/model_sweep || true
	tclsh scripts/model.tcl sweep build/model_sweep/spec/model/$(MODEL_CORNER)/model.params $$(git describe --always --dirty) > build/model_sweep.md
	mv build/model_sweep.md doc/model_sweep.md

clean:
	rm -rf build
