# The gain table of rtl/sustep_gains.sv against the former unit (gains_radix2_reference.sv), and both units'
# cell counts on the kit's cells.
#   make -C benches/logic/gains          the equivalence bench (gains_tb.sv); passes with "mismatches = 0"
#   make -C benches/logic/gains cells    Yosys on sustep_gains and on the reference (gains_cells.tcl)
#   make -C benches/logic/gains wait     sustep_ctrl: from the last set-point write to ready (wait_tb.sv), for
#                                        benches/loop.py's GAINS_PERIODS
# Run folder: build/logic_gains/.
ROOT  := $(abspath ../../..)
BUILD := $(ROOT)/build/logic_gains
SRC   := gains_tb.sv gains_radix2_reference.sv $(ROOT)/rtl/sustep_gains.sv $(ROOT)/rtl/sustep_sync.sv

.PHONY: run cells wait
run: $(BUILD)/gains_tb.vvp
	cd $(BUILD) && vvp -n gains_tb.vvp | tee gains_tb.log
	@grep -q '^mismatches = 0$$' $(BUILD)/gains_tb.log

$(BUILD)/gains_tb.vvp: $(SRC)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s gains_tb $(SRC)

# TMPDIR=/tmp: Yosys's ABC hangs where TMPDIR is long.
cells:
	mkdir -p $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp GAINS_TOP=sustep_gains GAINS_RTL="$(ROOT)/rtl/sustep_gains.sv $(ROOT)/rtl/sustep_sync.sv" \
	    yosys -q -c $(CURDIR)/gains_cells.tcl
	cd $(BUILD) && TMPDIR=/tmp GAINS_TOP=gains_radix2_reference \
	    GAINS_RTL="$(CURDIR)/gains_radix2_reference.sv $(ROOT)/rtl/sustep_sync.sv" yosys -q -c $(CURDIR)/gains_cells.tcl
	@grep -H 'cells$$' $(BUILD)/cells_*.txt

# sustep_ctrl from rtl/ but the co-simulation wrapper (which Yosys and the flow leave out too), ten FREF phases.
CTRL_SRC := $(filter-out %/sustep_cosim.sv,$(wildcard $(ROOT)/rtl/*.sv))
PHASES   := 0 1 2 3 4 5 6 7 8 9.9
wait: $(BUILD)/wait_tb.vvp
	cd $(BUILD) && for p in $(PHASES); do vvp -n wait_tb.vvp +phase=$$p | grep -v finish; done

$(BUILD)/wait_tb.vvp: wait_tb.sv $(CTRL_SRC)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s wait_tb wait_tb.sv $(CTRL_SRC)
