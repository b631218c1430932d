PYTHON ?= python3
VENV ?= .venv
PY = $(VENV)/bin/python
DESIGN ?= designs/ilfd2.yaml
BUILD ?= build

.PHONY: setup layout shield run test lock clean

# SET-UP
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# VIEWS
# `python -m` from the project root takes darlock from this tree, so that a patched copy
# (signoff's faults) builds from its own sources
layout: setup
	$(PY) -m darlock.cli layout $(DESIGN) -o $(BUILD)
	$(PY) -m darlock.cli schematic designs/bgr.yaml -o $(BUILD)
	$(PY) -m darlock.cli schematic designs/bias.yaml -o $(BUILD)
	$(PY) -m darlock.cli schematic designs/sense.yaml -o $(BUILD)
	$(PY) -m darlock.cli top -o $(BUILD)

shield:
	$(PY) -m darlock.cli shield $(BUILD)/gds/ilfd2_core.gds

# SIGN-OFF
run: layout
	signoff run signoff/ilfd2.toml

test: setup
	$(PY) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
