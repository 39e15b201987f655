# ----------------------------------------------------------------------------
# Makefile    Build and test targets for fustrim
# ----------------------------------------------------------------------------

PYTHON    ?= python3
IVERILOG  ?= iverilog
MAGIC     ?= magic
BUILD     := build
RTL       := rtl/fustrim_ctrl.sv
COSIM_TOP := rtl/fustrim_ctrl_cosim.sv
COLLAPSE  := rtl/fustrim_ctrl_collapse.sv
CONFIG    := signoff/fustrim.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STAMP     := $(BUILD)/requirements.stamp

.PHONY: all requirements rtl layout extracted nodesets kit-rules monitor monitor-mismatch crossings test clean model model-fit model-dac model-cal \
        drift plots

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

layout: $(BUILD)/layout/comparator.gds $(BUILD)/layout/trim_dac.gds extracted

$(BUILD)/layout/comparator.gds: layout/comparator.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl

$(BUILD)/layout/trim_dac.gds: layout/trim_dac.tcl layout/extblock.py
	mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/trim_dac.tcl

# Magic's netlist of each drawn block, extracted under the block's own
# configuration, with its parallel fingers merged; the whole-circuit
# configuration simulates the merged netlist
extracted: $(BUILD)/extracted/comparator.reduced.spice $(BUILD)/extracted/trim_dac.reduced.spice

$(BUILD)/extracted/%.reduced.spice: $(BUILD)/layout/%.gds layout/reduce.py signoff/%.toml
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/reduce.py $(BUILD)/extracted/$*.spice $@

# own measure of LU.b and wide-metal spacing; the kit's DRC deck is the gate
kit-rules: requirements layout
	$(PYTHON) layout/kit_rules.py $(BUILD)/layout/comparator.gds $(BUILD)/layout/trim_dac.gds

# ----------------------------------------------------------------------------
# Main job, corner crossings and tests
# ----------------------------------------------------------------------------

# one calibration and trip at the typical corner, without mismatch
monitor: requirements rtl layout
	signoff sim $(CONFIG) monitor --corner typ --samples 0

# the threshold row's 20 mismatch samples at every corner
monitor-mismatch: requirements rtl layout
	signoff sim $(CONFIG) monitor --corner typ,slow,fast --samples 20

# block benches at the crossings of the specification's ranges, outside CI
crossings: requirements rtl layout
	$(PYTHON) benches/crossings.py

# every configuration is run, and any that fails fails the target
test: requirements rtl layout model
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory kit-rules
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# Nodesets of the settled and untrimmed decks, from their operating points at
# the typical corner; run again after a change of the analog part
nodesets: requirements rtl layout
	signoff sim $(CONFIG) monitor untrimmed --corner typ --samples 0 --out $(BUILD)/nodesets
	$(PYTHON) benches/settled_nodes.py $(BUILD)/nodesets/spec/monitor/typ benches/settled_nodes.inc
	$(PYTHON) benches/settled_nodes.py $(BUILD)/nodesets/spec/untrimmed/typ benches/untrimmed_nodes.inc

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

OPENVAF      ?= openvaf
MODEL_CONFIG ?= signoff/fustrim.toml
MODEL_FIT    ?= $(BUILD)/model/fit
MODEL_JOBS   ?= 3

model: $(BUILD)/model/fustrim_analog.osdi

$(BUILD)/model/fustrim_analog.osdi: model/fustrim_analog.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# Long records outside CI. Each fits the model at the typical corner again,
# so it never runs on parameters of an older netlist.
model-fit: requirements rtl layout model
	signoff sim $(MODEL_CONFIG) model --corner typ --out $(MODEL_FIT)

model-dac: model-fit
	$(PYTHON) model/records.py dac --run $(MODEL_FIT)/spec/model/typ \
	    --work $(BUILD)/model/records/dac --jobs $(MODEL_JOBS)

model-cal: model-fit
	$(PYTHON) model/records.py cal --run $(MODEL_FIT)/spec/model/typ \
	    --work $(BUILD)/model/records/cal --jobs $(MODEL_JOBS)

# ----------------------------------------------------------------------------
# Datasheet characterisation and plots, outside CI
# ----------------------------------------------------------------------------

DRIFT := $(BUILD)/drift

# threshold at the code of 27 C and 3.3 V over temperature and avdd; every
# sweep runs even when one point fails, and the target then fails
drift: requirements layout
	status=0; \
	signoff sim $(CONFIG) drift --corner typ,slow,fast --at temp=-40,0,27,60,105 --at vdd=3.0,3.3,3.6 --out $(DRIFT)/grid -j 2 || status=1; \
	signoff sim $(CONFIG) drift --corner typ --samples 20 --at temp=-40,27,105 --at vdd=3.3 --out $(DRIFT)/samples_temp -j 2 || status=1; \
	signoff sim $(CONFIG) drift --corner typ --samples 20 --at temp=27 --at vdd=3.0,3.6 --out $(DRIFT)/samples_vdd -j 2 || status=1; \
	exit $$status

# datasheet figures from the last whole sign-off run and the drift runs
plots: requirements
	$(PYTHON) doc/plots.py $(BUILD)/signoff --drift $(DRIFT)
