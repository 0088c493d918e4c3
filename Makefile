PYTHON ?= .venv/bin/python
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt

.PHONY: all setup gmid cosim gds extract model layout-plot flow logic-plot plots sizing test cal signoff times crossed iip3 clean

all: setup gmid cosim gds extract model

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

# Verilog-A model of the OTA, loaded by the model's own decks
model: build/model/lakro_ota.osdi

build/model/lakro_ota.osdi: model/lakro_ota.va
	mkdir -p build/model
	openvaf $< -o $@

# Picture of the core layout for the documents, run by KLayout in batch
layout-plot: build/gds/lakro_intcore.gds
	klayout -zz -r doc/plot_gds.py -rd gds=$< -rd png=doc/intcore_layout.png -rd size=1400x500

# Search logic through the OpenROAD flow, routed
LOGIC_GDS := build/flow/results/sky130hd/lakro_cal/base/6_final.gds

flow:
	bash flow/run.sh

$(LOGIC_GDS):
	bash flow/run.sh

# Picture of the routed search logic, run by KLayout in batch
logic-plot: $(LOGIC_GDS)
	klayout -zz -r doc/plot_gds.py -rd gds=$< -rd png=doc/logic_routed.png -rd size=800x800 -rd cells=hide

# Datasheet figures from the folders of the last signoff run
plots: setup layout-plot
	$(PYTHON) doc/plot_response.py
	$(PYTHON) doc/plot_code_sweep.py
	$(PYTHON) doc/plot_hd3.py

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

# Wall time of every bench run of the last whole sign-off
times: setup
	$(PYTHON) doc/bench_times.py build/signoff/lakro build/signoff/crossed build/signoff/intcore

# Each block's shortest bench at the crossed corners, recorded in doc/crossed_corners.md
CROSSED := ss_cold_hv,ff_hot_lv,sf_cold_lv,sf_hot_hv,fs_cold_lv,fs_hot_hv,ff_rc_high,ss_rc_low
crossed: all
	signoff sim benches/crossed.toml stab startup drivers cmp cal_crossed --corner $(CROSSED) --samples 0 --out build/crossed

# Model IIP3 against a transistor two-tone at tt, run by hand and not in CI
IIP3_FIGURES := code|amplitude_v|model_iip3_dbv|transistor_iip3_dbv|difference_db
iip3: all
	rm -rf build/iip3
	signoff sim benches/twotone.toml twotone --corner tt --samples 0 --out build/iip3
	grep -E '^($(IIP3_FIGURES)) = ' build/iip3/spec/twotone/tt/command.log > build/iip3/result.txt
	test $$(wc -l < build/iip3/result.txt) -eq 5
	cat build/iip3/result.txt

clean:
	rm -rf build
