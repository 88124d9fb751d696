# cuneslope

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR := /tmp
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: law test scripts rules-test cfg cfg-update signoff clean

# main job: the law at the typical corner
law:
	signoff sim signoff/cuneslope.toml law --corner tt

# everything CI runs
test: scripts rules-test cfg signoff

scripts:
	tclsh tests/all.tcl

# the project's own layout rule measurements
rules-test:
	$(PYTHON) tests/rules_test.py

# gate netlist of the range decoder, rebuilt for comparison with the committed one
cfg:
	mkdir -p build/cfg
	CFG_SPICE=build/cfg/cfg.spice yosys -q -c scripts/synth_cfg.tcl

cfg-update:
	yosys -q -c scripts/synth_cfg.tcl

signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
