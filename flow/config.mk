# ORFS configuration of Javlo's logic (javlo_digital: tot_counter and javlo_ctrl), IHP SG13G2, the platform's
# stock flow. Run by scripts/flow_bench.py (make flow, or the bench 'flow' of signoff/javlo.toml):
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/flow/config.mk WORK_HOME=<run folder>
# DESIGN_NAME and JAVLO_RTL may be given on the command line (the script's --design and --rtl).

JAVLO_ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export JAVLO_ROOT

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME ?= javlo_digital
export DESIGN_NICKNAME = $(DESIGN_NAME)

# The RTL (SystemVerilog through Yosys's slang front end). tot_counter alone is the counter's own top.
JAVLO_RTL         ?= $(JAVLO_ROOT)/rtl
ifeq ($(DESIGN_NAME),tot_counter)
export VERILOG_FILES = $(JAVLO_RTL)/tot_counter.sv
else
export VERILOG_FILES = $(JAVLO_RTL)/tot_counter.sv $(JAVLO_RTL)/javlo_ctrl.sv $(JAVLO_RTL)/javlo_digital.sv
endif
export SYNTH_HDL_FRONTEND = slang

# Constraints. SDC_FILE is unset by the time POST_CTS_TCL runs, so the post-CTS script reads JAVLO_SDC.
export SDC_FILE   = $(JAVLO_ROOT)/flow/javlo_digital.sdc
export JAVLO_SDC  = $(SDC_FILE)

# Timing corners: the flow repairs and reports at the platform's slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C) Liberty, not only at the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.2 ns above zero, so that the routed wires and another extraction cannot take it under
# (0.1 ns left 0.094 ns at the fast corner after routing, tot_counter alone).
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0

# Floorplan: a few hundred cells; the platform's core ring (CORE_MARGIN 17.5 um) stays around them.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 holds on the tree too (leaves of at most 8 sinks); the root is
# buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The port budgets count from the registers' mean clock arrival (the SDC's at_mean_arrival), which is known only
# once the tree is built: the stock repair after CTS is skipped and flow/post_cts.tcl reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JAVLO_ROOT)/flow/post_cts.tcl

# Routing: tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, and FastRoute's capacity
# adjusted by 0.3 (the platform's tracks miss the cells' grid; see signoff help closing).
export MAKE_TRACKS   = $(JAVLO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JAVLO_ROOT)/flow/fastroute.tcl

# Fill: plain fill cells only (the decap cells break M1.b in the kit's deck), placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
