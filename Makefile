PYTHON ?= .venv/bin/python
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt

.PHONY: all gmid cosim sizing test cal signoff clean

all: gmid cosim

# gm/ID tables
gmid: $(DEVICES:%=build/gmid/%.npz)

build/gmid/%.npz: sizing/gmid.py
	$(PYTHON) sizing/gmid.py $*

# Search logic for d_cosim
cosim:
	$(MAKE) -C rtl cosim

# Sizing reports
sizing: gmid
	$(PYTHON) sizing/filter.py

# Measurement code and logic
test:
	$(PYTHON) -m pytest -q tests

# Whole-channel calibration at the typical corner
cal: all
	signoff sim signoff/lakro.toml cal --corner tt --samples 0

signoff: all
	signoff run signoff/lakro.toml

clean:
	rm -rf build
