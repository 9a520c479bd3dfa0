PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= 8

.PHONY: all venv test signoff check channels plots lane-long lane-short model logic synth blocks crossed clean

BLOCK_BENCHES := tx_clkgen tx_serializer gr_driver_pulse pad_esd slicer_offset clock_rx delay_line clock_path rx_retimer rx_demux

all: check

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

signoff: venv
	signoff run signoff/lane.toml -j $(JOBS)

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

channels: venv
	$(PY) -m lullground.channel --write benches

plots: venv
	$(PY) -m lullground.channel --plot doc/plots/channel_loss.png

lane-long lane-short: venv
	signoff sim signoff/lane.toml $(subst -,_,$@) --corner $(CORNER)

model: venv
	signoff sim signoff/lane.toml model --corner $(CORNER)

logic: venv
	$(PY) -m lullground.logic_bench

synth: venv
	$(PY) -m pytest -q tests/test_logic_synth.py

blocks: venv
	signoff sim benches/blocks.toml $(BLOCK_BENCHES) --corner tt,slow,fast -j $(JOBS) --out build/blocks

crossed: venv
	signoff sim benches/crossed.toml $(BLOCK_BENCHES) -j $(JOBS) --out build/crossed

clean:
	rm -rf build
