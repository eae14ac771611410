# adc8 control logic flow settings

# This folder, wherever the flow is started from
ifeq ($(origin ADC8_FLOW), undefined)
  export ADC8_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
endif
export ADC8_ROOT := $(abspath $(ADC8_FLOW)/..)

export DESIGN_NAME     = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM        = ihp-sg13g2

# The clock gate comes from the kit's mapped copy, never the behavioural latch
export VERILOG_FILES = $(ADC8_ROOT)/rtl/adc_ctrl.sv \
                       $(ADC8_ROOT)/rtl/adc_sequencer.sv \
                       $(ADC8_ROOT)/rtl/sg13g2/adc_clock_gate.v
# SystemVerilog (functions with return, always_ff) needs Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE      = $(ADC8_FLOW)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under the project's own name
export ADC8_SDC      = $(ADC8_FLOW)/constraint.sdc

# Timing at both corners of the kit, repaired at both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: the kit's power ring wants a core of 100 um or more, 20 um inside the die. About 5,000 um2
# of cells in a 120 um core (35%) routes clean in three passes of the detailed router.
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 20 20 140 140
export PLACE_DENSITY = 0.45

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE     = 100

# Port budgets count from the tree's mean arrival: repair once the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ADC8_FLOW)/post_cts.tcl

# Worst setup and hold slack of each corner, after the final extraction, into reports/.../6_corner_slack.rpt
export POST_FINAL_REPORT_TCL  = $(ADC8_FLOW)/corner_slack.tcl

# Tracks on the cells' grid, and 30% of each layer held back in global routing: the detailed router then needs fewer passes
export MAKE_TRACKS   = $(ADC8_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ADC8_FLOW)/fastroute.tcl

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One or two cores: CI may have two
export NUM_CORES = 2
