PYTHON := build/venv/bin/python
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(LEAVES))

.PHONY: all venv netlists channel stimulus lane lane_8g lane_margins width_scan width_bound crossings crossings_lane rtl logic flow flow_gds test signoff plots budget targets clean

all: netlists channel stimulus

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_leaf.py $(wildcard cells/asap7/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	python3 scripts/netlist_leaf.py $< $@

channel: build/channel/channel.sp

build/channel/channel.sp: model/channel.py scripts/make_channel.py build/venv/.done
	$(PYTHON) scripts/make_channel.py build/channel

stimulus: build/stimulus/prbs7_16g.pwl build/stimulus/prbs7_8g.pwl

build/stimulus/prbs7_%g.pwl: scripts/prbs_pwl.py
	@mkdir -p build/stimulus
	python3 scripts/prbs_pwl.py vtx$* tx$* 0 $* > $@.tmp
	mv $@.tmp $@

lane: all
	signoff sim signoff/lane.toml lane --corner tt

# the three corners side by side, one ngspice process each
lane_8g: all rtl
	LANE_WORKERS=1 signoff sim signoff/lane.toml lane_8g --corner tt,ss,ff -j 3

# the worst-case sequences 0.175 UI either side of the sampling instant in transistors at ss, four
# ngspice processes side by side; the datasheet quotes the figures as written to doc/lane_margins_ss.txt
MARGINS_RUN ?= build/signoff/lane_margins
MARGIN_WORKERS ?= 4

lane_margins: all rtl
	LANE_WORKERS=$(MARGIN_WORKERS) signoff sim signoff/lane.toml lane_margins --corner ss --out $(MARGINS_RUN)
	$(PYTHON) -c 'import json, sys; print("# written by make lane_margins from " + sys.argv[1]); \
		[print(f"{key} = {value}") for key, value in json.load(open(sys.argv[1])).items()]' \
		$(MARGINS_RUN)/spec/lane_margins/ss/figures.json > doc/lane_margins_ss.tmp
	mv doc/lane_margins_ss.tmp doc/lane_margins_ss.txt

# the lane model's eye width at ss over the long window, by VGA code pair and with an equaliser stage added
WIDTH_RUN ?= build/signoff/width_scan

width_scan: all rtl
	signoff sim signoff/lane.toml width_scan --corner ss --out $(WIDTH_RUN)
	( echo "# written by make width_scan from $(WIDTH_RUN)/spec/width_scan/ss"; \
		cat $(WIDTH_RUN)/spec/width_scan/ss/width_scan.txt ) > doc/width_scan_ss.tmp
	mv doc/width_scan_ss.tmp doc/width_scan_ss.txt

# the widest eye on the same window with behavioural blocks at the planned pole, and an ideal receiver's
width_bound: build/venv/.done
	( echo "# written by make width_bound"; $(PYTHON) scripts/width_bound.py ) > doc/width_bound_ss.tmp
	mv doc/width_bound_ss.tmp doc/width_bound_ss.txt

# every block bench at the four crossed corners, a few runs side by side; the datasheet quotes
# the figures as written to doc/crossings_blocks.txt, and a run that failed is listed there
CROSSINGS_RUN ?= build/signoff/crossings
CROSSINGS_WORKERS ?= 3

crossings: all
	$(PYTHON) scripts/crossings.py --run $(CROSSINGS_RUN) --workers $(CROSSINGS_WORKERS) --table doc/crossings_blocks.txt $(if $(CROSSINGS_SETTINGS),--settings $(CROSSINGS_SETTINGS))

# the lane bench at the same four crossings, CROSSINGS_WORKERS settings at a time, written to doc/crossings_lane.txt;
# CROSSINGS_SETTINGS names some of them (ff_passives_high, for one), and their table then stays in the run folder
CROSSINGS_LANE_RUN ?= build/signoff/crossings_lane

crossings_lane: all rtl
	$(PYTHON) scripts/crossings.py --lane --run $(CROSSINGS_LANE_RUN) --workers $(CROSSINGS_WORKERS) --table doc/crossings_lane.txt $(if $(CROSSINGS_SETTINGS),--settings $(CROSSINGS_SETTINGS))

# slang must report no warning, and no latch may survive synthesis
rtl: build/rtl/rx_ctrl.log

build/rtl/rx_ctrl.log: rtl/rx_ctrl.ys $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	cd rtl && yosys -q -l ../build/rtl/rx_ctrl.tmp rx_ctrl.ys
	grep -q "Build succeeded: 0 errors, 0 warnings" build/rtl/rx_ctrl.tmp
	mv build/rtl/rx_ctrl.tmp $@

logic: all rtl
	signoff sim signoff/lane.toml logic --corner tt

flow: rtl
	signoff sim signoff/lane.toml flow --corner tt

# The flow bench stops at the final report. The GDS that the layout plot
# reads is streamed here from the same run folder.
FLOW_RUN ?= $(RUNS)/flow/tt

flow_gds:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_RUN)) gds

test: all rtl
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	signoff run signoff/lane.toml

# plots from the run folders of `signoff run`; RUNS names another run's spec folder
RUNS ?= build/signoff/lane/spec

plots: all flow_gds
	$(PYTHON) scripts/plots.py channel doc/channel.png
	$(PYTHON) scripts/pole_scan.py doc/pole_scan.png
	$(PYTHON) scripts/plots.py eye $(RUNS)/lane/tt doc/eye_tt.png
	$(PYTHON) scripts/plots.py eye $(RUNS)/lane/ss doc/eye_ss.png
	$(PYTHON) scripts/plots.py training $(RUNS)/model/tt/logic/training_trace.csv doc/training_tt.png
	$(PYTHON) scripts/plots.py bathtub $(RUNS)/model/ss doc/bathtub_ss.png
	$(PYTHON_EXE) scripts/layout_plot.py $(FLOW_RUN) doc/flow_layout.png

budget: build/venv/.done
	$(PYTHON) scripts/budget.py $(RUNS)

# block targets from the behavioural receiver at ss, and the ideal receiver's eye bound
targets: build/venv/.done
	$(PYTHON) scripts/targets.py

clean:
	rm -rf build/cells build/channel build/stimulus build/signoff build/rtl
