# Range decoder through the stock flow

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cfg
export DESIGN_NICKNAME = cfg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/cfg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)/cfg.sdc

# time and repair at both Liberty corners of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The core is a square just wider than the 54 um that the platform's power grid needs
# for its TopMetal1 straps.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.4

# Twenty cells need neither timing nor routability passes in global placement, and
# with them the placer spends a minute on this die.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# fill the rows without decap cells, which can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads, to leave room for the analog benches
export NUM_CORES = 2
