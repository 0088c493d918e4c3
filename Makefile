PYTHON ?= .venv/bin/python
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt

.PHONY: all setup gmid cosim sizing test cal signoff clean

all: setup gmid cosim

# Python packages
setup: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables
gmid: setup $(DEVICES:%=build/gmid/%.npz)

build/gmid/%.npz: sizing/gmid.py .venv/installed
	$(PYTHON) sizing/gmid.py $*

# Search logic for d_cosim
cosim:
	$(MAKE) -C rtl cosim

# Sizing reports
sizing: gmid
	$(PYTHON) sizing/filter.py
	$(PYTHON) sizing/bank.py

# Measurement code
test: setup
	$(PYTHON) -m pytest -q tests

# Whole-channel calibration at the typical corner
cal: all
	signoff sim signoff/lakro.toml cal --corner tt --samples 0

signoff: all
	signoff run signoff/lakro.toml

clean:
	rm -rf build
