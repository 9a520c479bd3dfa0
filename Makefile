PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= 8

.PHONY: all venv test signoff check channels plots lane-long lane-short blocks clean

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

clean:
	rm -rf build
