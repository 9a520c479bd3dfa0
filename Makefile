PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= 8

.PHONY: all venv test signoff check channels plots lane-long lane-short lane-cold model logic synth blocks crossed step-study slicer-layout slicer-plot flow logic-plot clean datasheet eye-long-fast training-trace model-long lane-noise regulated

BLOCK_BENCHES := tx_clkgen tx_serializer gr_driver_pulse pad_esd slicer clock_rx delay_line clock_path rx_retimer rx_demux

# every configuration that runs a bench names the drawn slicer, so each bench target needs its GDS
SLICER_GDS := build/layout/slicer.gds
SLICER_SOURCES := $(filter-out layout/plot.py,$(wildcard layout/*.py))

all: check

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

signoff: venv $(SLICER_GDS)
	status=0; \
	signoff run signoff/slicer.toml -j $(JOBS) || status=1; \
	signoff run signoff/lane.toml -j $(JOBS) || status=1; \
	exit $$status

# the unit tests run beside the drawn slicer's sign-off, which leaves most cores idle
check: venv $(SLICER_GDS)
	@mkdir -p build
	@status=0; \
	echo "stage unit tests and slicer sign-off from $$(date -u +%T)"; \
	$(PY) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/slicer.toml -j $(JOBS) || status=1; \
	wait $$tests || status=1; \
	cat build/pytest.log; \
	echo "stage lane sign-off from $$(date -u +%T)"; \
	signoff run signoff/lane.toml -j $(JOBS) || status=1; \
	echo "stage end at $$(date -u +%T)"; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

channels: venv
	$(PY) -m lullground.channel --write benches

plots: venv
	$(PY) -m lullground.channel --plot doc/plots/channel_loss.png

lane-long lane-short: venv $(SLICER_GDS)
	signoff sim signoff/lane.toml $(subst -,_,$@) --corner $(CORNER)

model: venv $(SLICER_GDS)
	signoff sim signoff/lane.toml model --corner $(CORNER)

logic: venv
	$(PY) -m lullground.logic_bench

synth: venv
	$(PY) -m pytest -q tests/test_logic_synth.py

blocks: venv $(SLICER_GDS)
	signoff sim benches/blocks.toml $(BLOCK_BENCHES) --corner tt,slow,fast -j $(JOBS) --out build/blocks

crossed: venv $(SLICER_GDS)
	signoff sim benches/crossed.toml $(BLOCK_BENCHES) -j $(JOBS) --out build/crossed

# one lane bench at a time, because each runs up to two ngspice runs at once
lane-cold: venv $(SLICER_GDS)
	signoff sim benches/crossed.toml lane_long lane_short --corner slow_cold -j 1 --out build/cold

# the receive clock path on its regulated supply, on its own benches, at every corner and crossing
REGULATED_BENCHES := clock_supply clock_rx delay duty clock_path clock_duty clock_temp

regulated: venv
	signoff sim benches/regulated.toml $(REGULATED_BENCHES) -j $(JOBS) --out build/regulated

lane-noise: venv $(SLICER_GDS)
	signoff sim benches/supply_noise.toml lane_long_noise --corner tt --out build/supply_noise

step-study: venv $(SLICER_GDS)
	signoff sim benches/step_study.toml step_study --corner slow --out build/step_study

# the PDK's PCell library writes its preprocessed modules under TMPDIR by fixed names, so two
# drawings at once (the planted layout faults) each need a folder of their own
define draw_slicer
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/slicer.py -rd out=$(SLICER_GDS)
endef

# slicer-layout draws every time, because a planted layout fault patches the script and then
# calls it; the benches take the file, drawn again only when a layout script is newer
slicer-layout:
	$(draw_slicer)

$(SLICER_GDS): $(SLICER_SOURCES)
	$(draw_slicer)

# a drawing that fails part way must not leave a GDS that looks up to date
.DELETE_ON_ERROR:

slicer-plot: $(SLICER_GDS)
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

# the logic through the PDK's stock OpenROAD flow, in build/flow
flow: venv
	$(PY) -m lullground.flow --work build/flow

logic-plot:
	klayout -zz -r flow/plot.py -rd gds=build/flow/results/ihp-sg13g2/lane_logic/base/6_final.gds -rd png=doc/plots/logic_layout.png

clean:
	rm -rf build

# the sign-off run's folder (signoff leaves lane/ and slicer/ there) and its name, such as "CI run of 91f0b10"
RUN ?= build/signoff
RUN_NAME ?=
LONG_RUN ?=
LONG_RUN_NAME ?=

define need_run_name
$(if $(RUN_NAME),,$(error set RUN_NAME to the name of the run in $(RUN), such as RUN_NAME="CI run of 91f0b10"))
endef

datasheet: venv
	$(need_run_name)
	$(PY) -m lullground.datasheet $(RUN)/lane/report.json $(RUN)/slicer/report.json --run "$(RUN_NAME)" \
		$(if $(LONG_RUN),--long-run $(LONG_RUN) --long-run-name "$(LONG_RUN_NAME)") \
		$(if $(FLOW_RUN),--flow-run $(FLOW_RUN) --flow-run-name "$(FLOW_RUN_NAME)") -o doc/datasheet.rst

eye-long-fast: venv
	$(need_run_name)
	$(PY) -m lullground.runplots eye $(RUN)/lane lane_long fast doc/plots/eye_long_fast.png --run-name "$(RUN_NAME)"

# one training of the RTL on the model of lane_long at slow, from the run's own link parameters and pulse
training-trace: venv
	$(need_run_name)
	mkdir -p build/trace
	LULL_TRACE=$(CURDIR)/build/trace/training_slow.csv $(PY) -m lullground.train $(RUN)/lane/spec/lane_long/slow/train.json --build build/trace/train
	$(PY) -m lullground.runplots trace build/trace/training_slow.csv doc/plots/training_trace.png \
		--title "training on the model of lane_long at slow, $(RUN_NAME)"

# one bench at a time, because each runs two ngspice runs at once; the short route at tt only
model-long: venv $(SLICER_GDS)
	signoff sim benches/model_long.toml model_long --corner tt,slow,fast -j 1 --out build/model_long/long
	signoff sim benches/model_long.toml model_long_short --corner tt -j 1 --out build/model_long/short
	$(PY) -m lullground.longrun collect build/model_long/longrun.json build/model_long/long build/model_long/short
