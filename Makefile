# Hunter-Quad: simulation and sign-off entry points

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim check venv test layout signoff clean

sim: venv layout
	signoff sim signoff/hunter_quad.toml top --corner tt --at range=0
	signoff sim signoff/hunter_quad.toml top --corner tt --at range=1

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# every drawn leaf into build/layout; klayout.db is in PYTHON_EXE, not in the venv
layout:
	$(PYTHON_EXE) layout/draw.py build/layout

# every configuration, whole; the last line of each run is its verdict
signoff: venv layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
