# SUSTEP model: the Verilog-A DCO and the logic for d_cosim, built into build/model/ (never committed).
#   make -f model/model.mk               both (target model-build)
#   make -f model/model.mk model-loop    and the model bench at typ (signoff sim signoff/sustep.toml model)
# The bench itself builds into its run folder (MODEL_BUILD=$SIGNOFF_DIR/build, signoff/sustep.toml).
# Run alone from the repository root, or included by the top Makefile (targets are prefixed model- so
# they do not clash with its own `model`).

MODEL_BUILD ?= build/model
OPENVAF     ?= openvaf
IVERILOG    ?= iverilog
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: model-build model-clean model-loop
model-build: $(MODEL_BUILD)/dco.osdi $(MODEL_BUILD)/sustep_cosim.vvp

$(MODEL_BUILD)/dco.osdi: model/dco.va | $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

# Icarus for ngspice's ivlng: the top is the co-simulation wrapper (one input and one output vector)
$(MODEL_BUILD)/sustep_cosim.vvp: $(RTL_SOURCES) | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -s sustep_cosim -o $@ $(RTL_SOURCES)

$(MODEL_BUILD):
	mkdir -p $@

model-loop:
	signoff sim signoff/sustep.toml model --corner typ --samples 0

model-clean:
	rm -f $(MODEL_BUILD)/dco.osdi $(MODEL_BUILD)/sustep_cosim.vvp
