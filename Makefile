# okaloop: layout, benches, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/okaloop.toml
INT1_LEAVES := spice/integrator1.spice spice/resistor_bank.spice spice/capacitor_bank.spice \
	spice/opamp.spice spice/opamp_cell.spice spice/opamp_cmfb.spice

.PHONY: all setup typical test layout layout-png signoff sweep spectrum crossed model model-dc model-wander dwa-bench trim-calibration logic-netlist datasheet-plots comparator-mismatch clean

all: test

# the modulator at typical: DC transfer in the 40 MHz mode, first integrator extracted
typical: layout
	signoff sim $(CONFIG) xfer40 --corner tt --samples 0

# what the tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

test: setup
	$(PYTHON) -m pytest -q tests

# first integrator drawn: GDS, and its schematic without the estimated wire loads
layout:
	mkdir -p build/integrator1
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl
	sed '/^Cwire/d' $(INT1_LEAVES) > build/integrator1/integrator1.spice

layout-png: layout
	$(PYTHON_EXE) -c "import klayout.db as db, klayout.lay as lay, os; v = lay.LayoutView(); v.set_config('background-color', '#ffffff'); v.set_config('grid-visible', 'false'); v.load_layout('build/integrator1/integrator1.gds', True); v.load_layer_props(os.path.expandvars('$$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp')); v.max_hier(); v.zoom_fit(); v.save_image_with_options('doc/integrator1_layout.png', 1100, 820, 0, 0, 0, db.DBox(), False)"

signoff: layout
	signoff run signoff/integrator1.toml
	signoff run $(CONFIG)

sweep:
	$(PYTHON) tools/coefficient_sweep.py
	$(PYTHON) tools/coefficient_sweep.py --check 0.80 1.68 0.80
	$(PYTHON) tools/coefficient_sweep.py --check 0.80 1.68 0.80 --clock 20e6

# real-number model on the nominal parameters: peak SNDR, DC windows, 32-period wander
MODEL_PARAMS ?= tests/cases/model_nominal.params
model:
	$(PYTHON) tools/model_run.py --params $(MODEL_PARAMS) --sndr --seed 1

model-dc:
	$(PYTHON) tools/model_run.py --params $(MODEL_PARAMS) --dc

model-wander:
	$(PYTHON) tools/model_run.py --params $(MODEL_PARAMS) --wander

# quantizer thresholds over 30 mismatch samples at ss, 40 MHz mode: one sigma of each at x2
# (about 1.7 CPU minutes a sample)
# signoff sim exits non-zero here, as the decision-time row has no figure in this mode; the
# summary then fails unless every sample found all seven thresholds
comparator-mismatch:
	-signoff sim $(CONFIG) comparator --corner ss --samples 30 -j 3 --at thresholds_only=1 --out build/comparator-mismatch
	$(PYTHON) tools/comparator_mismatch.py build/comparator-mismatch --expect 30

# DWA logic's self-checking bench around the model
dwa-bench:
	$(PYTHON) tools/dwa_bench.py

# trim code from d[6:0] at RC 0.735, 1 and 1.31 of nominal against the direct RC search (about 80 CPU seconds)
trim-calibration:
	$(PYTHON) tools/trim_calibration.py --params $(MODEL_PARAMS)

# datasheet plots from the model and named bench runs: LF_RUN is an lf_ac run directory; XFER40_RUN,
# XFER20_RUN and WAKEUP_RUN are optional (model stand-ins without them)
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --params $(MODEL_PARAMS) --lf-run $(LF_RUN) \
	  $(if $(XFER40_RUN),--xfer40-run $(XFER40_RUN)) $(if $(XFER20_RUN),--xfer20-run $(XFER20_RUN)) \
	  $(if $(WAKEUP_RUN),--wakeup-run $(WAKEUP_RUN))

# 8192-sample transistor spectrum at typical, 40 MHz mode (about eleven CPU hours with the logic)
spectrum: layout
	signoff sim $(CONFIG) spectrum40 --corner tt --samples 0

# crossed corners, outside CI: each block's shortest bench at the crossings of the ranges
CROSSED_BENCHES := pm startup lf_ac comparator fullscale retiming
CROSSED_CORNERS := ss_cold_high ff_hot_low ss_passives_low ff_passives_high
crossed: layout
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/crossed/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	    | grep "^$$bench $$corner" ; done; done | tee build/crossed/figures.txt

# DWA logic: the flow, then its transistor netlist from the routed netlist
logic-netlist:
	sh flow/dwa_flow.sh
	cp build/dwa_flow/flow/modulator_logic.spice spice/modulator_logic.spice

clean:
	rm -rf build
