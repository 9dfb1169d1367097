# Fukari receiver lane
PYTHON := .venv/bin/python
CONFIG := signoff/fukari.toml
CORNER ?= tt
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv tables test lane interp check plots clean

all: venv test

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# gm/ID, ft, intrinsic gain and inverter delay at the four corners
tables: venv
	$(PYTHON) scripts/device_tables.py

test: venv
	$(PYTHON) -m pytest -q tests

# the transistor lane at one corner (typical by default), printing its figures
lane: venv
	$(PYTHON) benches/lane.py --corner $(CORNER)

interp: venv
	signoff sim $(CONFIG) interp --corner $(CORNER)

# channel loss, and the eye of the last lane run at $(CORNER)
plots: venv
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/$(CORNER) doc/img/eye_$(CORNER).png

# tests, then every sign-off check at every corner
check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
