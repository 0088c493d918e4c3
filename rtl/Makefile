# LAKRO search logic

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/rtl
SOURCES := lakro_cal.sv
NGSPICE ?= ngspice
VLNGGEN ?= $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/vlnggen

.PHONY: all cosim cosim-smoke logic-bench lint clean

all: cosim

# Shared library for d_cosim
cosim: $(BUILD)/lakro_cal_cosim.so

# vlnggen names its output after the first .v file, and these sources are .sv, so it writes .so and the
# rule renames it.
$(BUILD)/lakro_cal_cosim.so: lakro_cal_cosim.sv $(SOURCES)
	@echo "building the d_cosim library in $(BUILD)"
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && $(NGSPICE) -b $(VLNGGEN) -- --top-module lakro_cal_cosim \
		$(abspath lakro_cal_cosim.sv) $(abspath $(SOURCES)) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/.so || { tail -30 $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@
	@echo "wrote $@"

# Logic calibrating a behavioural replica in ngspice
cosim-smoke: $(BUILD)/lakro_cal_cosim.so
	mkdir -p $(ROOT)/build/logic
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(ROOT)/build/logic/.spiceinit
	cd $(ROOT) && SPICE_USERINIT_DIR=build/logic $(NGSPICE) -b benches/cosim_smoke.sp > build/logic/cosim_smoke.log 2>&1 \
		|| { tail -20 build/logic/cosim_smoke.log; exit 1; }
	grep -E '^(done_cycles|code_final|window_ns|pass1|pass2|Total analysis)' $(ROOT)/build/logic/cosim_smoke.log

# Self-checking bench and reset test
logic-bench:
	bash $(ROOT)/benches/logic.sh

lint:
	verilator --lint-only -Wall --top-module lakro_cal_cosim lakro_cal_cosim.sv $(SOURCES)

clean:
	rm -rf $(BUILD)
