PYTHON ?= .venv/bin/python
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt

.PHONY: all setup gmid cosim gds extract layout-plot sizing test cal signoff crossed clean

all: setup gmid cosim gds extract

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

# Integrator core layout
gds: build/gds/lakro_intcore.gds

build/gds/lakro_intcore.gds: layout/lakro_intcore.py .venv/installed
	$(PYTHON) layout/lakro_intcore.py $@

# Magic's extraction of the core with its parallel fingers merged
extract: build/extracted/lakro_intcore_merged.spice

build/extracted/lakro_intcore_merged.spice: build/gds/lakro_intcore.gds circuit/lakro_intcore.spice layout/extract_merged.py .venv/installed
	$(PYTHON) layout/extract_merged.py build/gds/lakro_intcore.gds circuit/lakro_intcore.spice $@

# Picture of the core layout for the documents, run by KLayout in batch
layout-plot: build/gds/lakro_intcore.gds
	klayout -zz -r doc/plot_layout.py -rd gds=$< -rd png=doc/intcore_layout.png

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
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# Each block's shortest bench at the crossed corners, recorded in doc/crossed_corners.md
CROSSED := ss_cold_hv,ff_hot_lv,sf_cold_lv,sf_hot_hv,fs_cold_lv,fs_hot_hv,ff_rc_high,ss_rc_low
crossed: all
	signoff sim benches/crossed.toml stab startup drivers cmp cal_crossed --corner $(CROSSED) --samples 0 --out build/crossed

clean:
	rm -rf build
