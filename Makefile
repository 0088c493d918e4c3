PYTHON ?= .venv/bin/python

.PHONY: all gmid test clean

all: gmid

# gm/ID tables
gmid: build/gmid/nfet_01v8.npz build/gmid/nfet_01v8_lvt.npz build/gmid/pfet_01v8.npz build/gmid/pfet_01v8_lvt.npz

build/gmid/%.npz: sizing/gmid.py
	$(PYTHON) sizing/gmid.py $*

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
