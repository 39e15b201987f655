# ----------------------------------------------------------------------------
# Makefile    Build and test targets for fustrim
# ----------------------------------------------------------------------------

PYTHON    ?= python3
IVERILOG  ?= iverilog
MAGIC     ?= magic
BUILD     := build
RTL       := rtl/fustrim_ctrl.sv
COSIM_TOP := rtl/fustrim_ctrl_cosim.sv
COLLAPSE  := benches/fustrim_ctrl_collapse.sv
CONFIG    := signoff/fustrim.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAMP     := $(BUILD)/requirements.stamp

.PHONY: all requirements rtl layout kit-rules monitor crossings test clean

all: rtl layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

requirements: $(STAMP)

$(STAMP): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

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
# Layout, Magic Tcl from the kit's device generators
# ----------------------------------------------------------------------------

layout: $(BUILD)/layout/comparator.gds $(BUILD)/layout/trim_dac.gds

$(BUILD)/layout/comparator.gds: layout/comparator.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl

$(BUILD)/layout/trim_dac.gds: layout/trim_dac.tcl layout/extblock.py
	mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/trim_dac.tcl

# own measure of LU.b and wide-metal spacing; the kit's DRC deck is the gate
kit-rules: requirements layout
	$(PYTHON) layout/kit_rules.py $(BUILD)/layout/comparator.gds $(BUILD)/layout/trim_dac.gds

# ----------------------------------------------------------------------------
# Main job, corner crossings and tests
# ----------------------------------------------------------------------------

monitor: requirements rtl layout
	signoff sim $(CONFIG) monitor --corner typ

# block benches at the crossings of the specification's ranges, outside CI
crossings: requirements rtl layout
	$(PYTHON) benches/crossings.py

# every configuration is run, and any that fails fails the target
test: requirements rtl layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory kit-rules
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
