# ----------------------------------------------------------------------------
# Makefile                  build, run and test the Clutank IP
# ----------------------------------------------------------------------------

RTL              = rtl/clutank_cal.sv rtl/clutank_counter.sv rtl/clutank_clock_gate.sv \
                   rtl/clutank_clock_buffer.sv
SIGNOFF_MAIN     = signoff/clutank.toml
SIGNOFF_CORE     = signoff/clutank_core.toml
CROSSINGS        = slow_cold_typical_rc,fast_hot_low_supply,slow_low_rc,fast_high_rc
CROSSING_BENCHES = bias_start startup tune_low tune_high divider
TABLES           = tests/cases/model/typical.tables
FAST_TABLES      = tests/cases/model/fast_cold.tables

.PHONY: all build layout netlists test test-tcl test-logic model model-tables plots signoff varactor noise-check crossings flow clean

# whole oscillator at typical, band search for 2.45 GHz
all: build
	signoff sim signoff/clutank.toml system --corner typical

build: build/cosim/system_logic.so build/clutank_model_tb.vvp build/netlist/clutank_core.spice

# Calibration logic of the system bench: Verilator's C++ of the RTL and the
# shim that comes with ngspice, linked into the shared library that d_cosim
# loads. Icarus's shim for d_cosim hands each step between two threads and
# deadlocked at the first step in 10 of 31 runs started together
# (doc/failures.rst, entry 27). Verilator's runs in ngspice's own thread.
NGSPICE_SHIM = $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
COSIM        = build/cosim

build/cosim/system_logic.so: benches/system_logic.sv $(RTL)
	test -f $(NGSPICE_SHIM)/verilator_shim.cpp
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	verilator --cc --Mdir $(COSIM) --prefix Vlng --top-module system_logic $^
	sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\);/VL_DATA(\1,\2/p' $(COSIM)/Vlng.h > $(COSIM)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\);/VL_DATA(\1,\2/p' $(COSIM)/Vlng.h > $(COSIM)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\(.*\);/VL_DATA(\1,\2/p' $(COSIM)/Vlng.h > $(COSIM)/inouts.h
	test -s $(COSIM)/inputs.h && test -s $(COSIM)/outputs.h
	verilator --cc --build --exe --Mdir $(COSIM) --prefix Vlng --top-module system_logic \
	    --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SHIM) \
	    $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $^
	g++ --shared $(COSIM)/verilator_shim.o $(COSIM)/verilated.o $(COSIM)/verilated_threads.o \
	    $(COSIM)/Vlng__ALL.a -pthread -o $@

build/clutank_model_tb.vvp: model/clutank_model_tb.sv model/clutank_vco_model.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s clutank_model_tb $^

# generated bank netlist
netlists:
	tclsh spice/gen_bank.tcl

test: build test-tcl test-logic signoff

test-tcl:
	tclsh tests/all.tcl

# band search testbench and reset test on the model
test-logic:
	tclsh tests/logic.tcl -tables $(TABLES) -fast-tables $(FAST_TABLES) -gate

# tuning curves and 61 searches on the model, then their figures
model: build/clutank_model_tb.vvp
	mkdir -p build/model
	vvp -n build/clutank_model_tb.vvp +tables=$(TABLES) > build/model/runner.txt
	tclsh tcl/model_figures.tcl build/model/runner.txt $(TABLES)

# tables of the logic testbench, copied from the model bench without mismatch
model-tables: build
	signoff sim signoff/clutank.toml model --corner typical,fast_cold --samples 0 -j 2
	for corner in typical fast_cold; do \
	    { echo "# Copied by make model-tables from the model bench at $$corner"; \
	      cat build/signoff/clutank.sim.model/spec/model/$$corner/clutank.tables; \
	    } > tests/cases/model/$$corner.tables; \
	done

# datasheet plots from the runs of make test and make model-tables, outside CI
SPEC_RUNS        = build/signoff/clutank/spec
MODEL_RUN        = build/signoff/clutank.sim.model/spec/model/typical
PLOT_RUN         = CI2
MODEL_PLOT_RUN   = M3
PLOT_DATA        = build/plots

plots:
	mkdir -p $(PLOT_DATA)
	tclsh doc/plots/plot_data.tcl curves $(MODEL_RUN)/runner.txt $(PLOT_DATA)/curves.dat
	tclsh doc/plots/plot_data.tcl kvco 1.8 $(PLOT_DATA)/kvco.dat \
	    $(SPEC_RUNS)/tune_low/typical 0 $(SPEC_RUNS)/tune_mid/typical 16 \
	    $(SPEC_RUNS)/tune_high/typical 31
	for corner in slow_hot slow_cold; do \
	    for band in 0 31; do \
	        tclsh doc/plots/plot_data.tcl envelope 1.62 $(PLOT_DATA)/startup_$${corner}_$$band.dat \
	            $(SPEC_RUNS)/startup/$$corner $$band || exit 1; \
	    done; \
	done
	gnuplot -e "data='$(PLOT_DATA)/curves.dat'; out='doc/tuning_curves.png'; run='$(MODEL_PLOT_RUN)'" \
	    doc/plots/tuning_curves.gp
	gnuplot -e "data='$(PLOT_DATA)/kvco.dat'; out='doc/kvco.png'; run='$(PLOT_RUN)'" \
	    doc/plots/kvco.gp
	gnuplot -e "hot0='$(PLOT_DATA)/startup_slow_hot_0.dat'; hot31='$(PLOT_DATA)/startup_slow_hot_31.dat'; \
	    cold0='$(PLOT_DATA)/startup_slow_cold_0.dat'; cold31='$(PLOT_DATA)/startup_slow_cold_31.dat'; \
	    out='doc/startup.png'; run='$(PLOT_RUN)'" doc/plots/startup.gp

# The core's configuration runs beside the oscillator's with two jobs of
# its own. Every run is one ngspice thread and the work is bound by CPU
# time, so more jobs than cores only slow each run. At the lowest priority
# the core's runs got almost no CPU beside 12 jobs and one ran past its
# time-out (run CI4). Replayed with run CI3's CPU times on 8 cores, the
# oscillator's runs end at 76 minutes with 8 jobs and at 81 with 12, because
# the four system runs, which start last, then have a core each.
SIGNOFF_JOBS     = 8
SIGNOFF_CORE_JOBS = 2

signoff: build
	@mkdir -p build/logs
	@signoff run -j $(SIGNOFF_CORE_JOBS) $(SIGNOFF_CORE) > build/logs/clutank_core.log 2>&1 & core=$$!; \
	echo "signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_MAIN)"; \
	signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_MAIN); main=$$?; \
	wait $$core; core_status=$$?; \
	echo "signoff run -j $(SIGNOFF_CORE_JOBS) $(SIGNOFF_CORE)"; \
	cat build/logs/clutank_core.log; \
	test $$main -eq 0 && test $$core_status -eq 0

# drawn core from its Magic script
layout: build/layout/clutank_core.gds

build/layout/clutank_core.gds: layout/clutank_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null
	test -s $@

# extracted core with its parallel fingers joined, as the benches run it
build/netlist/clutank_core.spice: build/layout/clutank_core.gds tcl/merge_fingers.tcl
	signoff extract signoff/clutank_core.toml clutank_core
	tclsh tcl/merge_fingers.tcl build/extracted/clutank_core.spice $@

# varactor C-V over common mode and swing at the four corners, outside CI
varactor:
	signoff sim signoff/clutank.toml varactor_cv --corner typical,slow_hot,slow_cold,fast_cold -j 4

# 1 MHz injection into the bias in lock against the noise bench's paths,
# at typical, outside CI. signoff sim exits 1 when a row misses, and the
# noise bench carries listed rows, so its status is printed, not used:
# the check fails on any record that a run did not write.
NOISE_RUN        = build/signoff/clutank.sim.noise/spec/noise/typical
CHECK_RUN        = build/signoff/clutank.sim.noise_check/spec/noise_check/typical

noise-check: build
	@mkdir -p build/logs
	signoff sim signoff/clutank.toml noise --corner typical > build/logs/noise.log 2>&1 & noise=$$!; \
	signoff sim signoff/clutank.toml noise_check --corner typical; check=$$?; \
	wait $$noise; echo "signoff sim exited $$? for noise and $$check for noise_check"
	tclsh tcl/post_noise.tcl check $(NOISE_RUN) $(CHECK_RUN)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	signoff sim crossings/clutank_crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) -j 8

# routed calibration logic through the stock OpenROAD flow, slack at slow and fast
flow:
	tclsh flow/clutank_flow.tcl

clean:
	rm -rf build
