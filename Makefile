# ----------------------------------------------------------------------------
# Makefile                  build, run and test the Clutank IP
# ----------------------------------------------------------------------------

RTL              = rtl/clutank_cal.sv rtl/clutank_counter.sv rtl/clutank_clock_gate.sv \
                   rtl/clutank_clock_buffer.sv
CONFIGS          = $(wildcard signoff/*.toml)
SIGNOFF          = $(filter-out %.limits.toml,$(CONFIGS))
CROSSINGS        = slow_cold_typical_rc,fast_hot_low_supply,slow_low_rc,fast_high_rc
CROSSING_BENCHES = bias_start startup tune_low tune_high divider

.PHONY: all build layout netlists test test-tcl test-logic signoff varactor crossings flow clean

# whole oscillator at typical, band search for 2.45 GHz
all: build
	signoff sim signoff/clutank.toml system --corner typical

build: build/system_logic.vvp build/clutank_cal_tb.vvp build/netlist/clutank_core.spice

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

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	signoff sim crossings/clutank_crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) -j 8

# routed calibration logic through the stock OpenROAD flow, slack at slow and fast
flow:
	tclsh flow/clutank_flow.tcl

clean:
	rm -rf build
