# cuneslope

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR := /tmp

.PHONY: law test scripts cfg cfg-update signoff layout layout-plot clean

# main job: the law at the typical corner
law:
	signoff sim signoff/cuneslope.toml law --corner tt

# everything CI runs
test: scripts cfg signoff

scripts:
	tclsh tests/all.tcl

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

# core layout: Magic draws it from the kit's generators, then the rppd implants are added
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	$(PYTHON_EXE) layout/rppd_implant.py build/layout/core.gds

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build
