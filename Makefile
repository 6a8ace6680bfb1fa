# ----------------------------------------------------------------------------
# Makefile                  build, run and test the Clutank IP
# ----------------------------------------------------------------------------

RTL     = rtl/clutank_cal.sv rtl/clutank_counter.sv rtl/clutank_clock_gate.sv
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists test test-tcl test-logic signoff varactor clean

# whole oscillator at typical, band search for 2.45 GHz
all: build
	signoff sim signoff/clutank.toml system --corner typical

build: build/system_logic.vvp build/clutank_cal_tb.vvp

build/system_logic.vvp: benches/system_logic.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s system_logic $^

build/clutank_cal_tb.vvp: tests/clutank_cal_tb.sv tests/clutank_vco_standin.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s clutank_cal_tb $^

# generated bank netlist
netlists:
	tclsh spice/gen_bank.tcl

test: build test-tcl test-logic signoff

test-tcl:
	tclsh tests/all.tcl

test-logic: build/clutank_cal_tb.vvp
	tclsh tests/logic.tcl build/clutank_cal_tb.vvp

signoff: build
	@for config in $(SIGNOFF); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# varactor C-V at the four corners, outside CI
varactor:
	for corner in typical slow_hot slow_cold fast_cold; do \
	    signoff sim signoff/clutank.toml varactor_cv --corner $$corner; \
	done

clean:
	rm -rf build
