# ----------------------------------------------------------------------------
# Makefile    Build and test targets for fustrim
# ----------------------------------------------------------------------------

PYTHON    ?= python3
IVERILOG  ?= iverilog
BUILD     := build
RTL       := rtl/fustrim_ctrl.sv
COSIM_TOP := rtl/fustrim_ctrl_cosim.sv
COLLAPSE  := benches/fustrim_ctrl_collapse.sv
CONFIG    := signoff/fustrim.toml

.PHONY: all rtl monitor test signoff clean

all: rtl

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/fustrim_ctrl.vvp $(BUILD)/rtl/fustrim_ctrl_collapse.vvp

$(BUILD)/rtl/fustrim_ctrl.vvp: $(RTL) $(COSIM_TOP)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s fustrim_ctrl_cosim -o $@ $(RTL) $(COSIM_TOP)

# testbench wrapper that scrambles the state during a rail collapse
$(BUILD)/rtl/fustrim_ctrl_collapse.vvp: $(RTL) $(COSIM_TOP) $(COLLAPSE)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s fustrim_ctrl_collapse -o $@ $(RTL) $(COSIM_TOP) $(COLLAPSE)

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

monitor: rtl
	signoff sim $(CONFIG) monitor --corner typ

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
