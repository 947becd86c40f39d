# SUSTEP control logic (sustep_ctrl) through OpenROAD-flow-scripts on IHP SG13G2.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk   (benches/flow.py runs it in its run folder)
# The ihp-sg13g2 settings follow the traps met on this kit (signoff help closing).
SUSTEP_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SUSTEP_ROOT := $(patsubst %/,%,$(dir $(SUSTEP_FLOW)))

export DESIGN_NAME     = sustep_ctrl
export DESIGN_NICKNAME = sustep_ctrl
export PLATFORM        = ihp-sg13g2

# rtl/*.sv but the co-simulation wrapper, read by yosys-slang.
export VERILOG_FILES ?= $(sort $(filter-out %/sustep_cosim.sv,$(wildcard $(SUSTEP_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SUSTEP_FLOW)/sustep_ctrl.sdc
# ABC's delay target: half a reference period, the loop's window from CKRD's rise to its fall. (The platform
# reads the first -period of the SDC as a number, and ours is a variable: it would give 0.)
export ABC_CLOCK_PERIOD_IN_PS = 5000
# ABC's area script: the speed script's five rounds on the multipliers had not ended after 17 minutes, and the
# timing to win is in the RTL's structure (benches/flow.py's report), not in mapping.
export ABC_AREA = 1
# Booth multipliers (the gains' products), as in flow/synth.tcl, instead of the platform's
# Kogge-Stone adders; with array multipliers Yosys's own ABC pass had not ended after 5 minutes.
export SYNTH_OPERATIONS_ARGS = -booth

# Timing repaired at both of the kit's corners: slow (1.08 V, 125 C) for setup, fast (1.32 V, -40 C) for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
# The first-cut RTL misses setup by tens of ns (the loop filter's multiply-add in half a CKRD period): repair
# the worst 5% of endpoints, and skip the repair after global routing (DRT-9419 after a far-missed clock) and
# the last-gasp pass. Return these to their defaults once the RTL can meet timing.
export TNS_END_PERCENT        = 5
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP         = 1

# Floorplan: the core sized from the cells; the power ring needs a core of 100 um or more.
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and 30% of each layer held back: routing in a third of the time.
export MAKE_TRACKS   = $(SUSTEP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SUSTEP_FLOW)/fastroute.tcl

# Fill cells only: decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# Metal fill (Metal2 to TopMetal2, the platform's fill.json). On the block alone the deck's global density rules
# still fail (Activ 31%, Metal1 27%, Metal2 15%, Metal3 16%, Metal4 30% against 35%), a matter for the die's fill.
export USE_FILL = 1

# The only seed.
export OR_SEED = 1
