# Clutank

Clutank is a 2.30 to 2.60 GHz LC voltage-controlled oscillator IP for the
fractional-N synthesizer of a short-range transceiver on SKY130. It runs
from 1.62 to 1.98 V over -40 to 85 C. A complementary cross-coupled core
drives a tank made of a lumped 2.5 nH differential inductor, a 5-bit binary
MIM bank and a pair of pfet_01v8 varactors. At every power-up a calibration
state machine holds the tune line at mid-rail, counts divided oscillator
edges over 48 cycles of the 40 MHz reference, and binary-searches the bank
for the band that holds the synthesizer's target.

```
             vdd                                    en
              |                                      |
        +-----------+  bias_p   +--------------------+------------+
        |  bias     |---------->| core: PMOS tail, PMOS pair,     |
        | (beta-mul,|           | NMOS pair, fixed capacitance    |
        |  start-up)|           |   tank_p ===+=== tank_n         |
        +-----------+           |   varactors | bank (band[4:0])  |
                                +-------------+-------------------+
                                   |  inductor (lumped, Q 12)  |
                       tank_p -> buffer -> out_p -> synthesizer prescaler
                       tank_n -> buffer -> out_n -> divider (TSPC /4) -> div4
   clk_ref 40 MHz, target --> clutank_cal <-- div4
                              band[4:0], hold, busy, done, error
```

This revision is a first cut on transistors. Every block is schematic, the
core is not drawn yet, and the real-number model, the logic's flow and the
datasheet are still to come. signoff/pending lists each row that is not met
and each part that is not built.

## 1 Results

The table gives each row of the specification with its figure from run W2
(section 1.2), on the schematic. Each figure is the worst of the corners
that the row names, and the corner column says which. Open rows are in
signoff/pending.

| row | limit | figure | corner | source | status |
|---|---|---|---|---|---|
| low_band_reach | at most 2.30 GHz | 2.263 GHz (no figure at slow_cold) | fast_cold | schematic | open |
| high_band_reach | at least 2.60 GHz | 2.696 GHz | slow_hot | schematic | met |
| mid_overlap | at least 30 % | 58.4 % | slow_hot | schematic | met |
| kvco_ratio_band0 | at most 3.0 | no figure, last step negative | typical | schematic | open |
| kvco_ratio_band16 | at most 3.0 | no figure, last step negative | typical | schematic | open |
| kvco_ratio_band31 | at most 3.0 | no figure, last step negative | typical | schematic | open |
| amplitude | at least 0.8 Vpp | 0.322 Vpp | slow_cold | schematic | open |
| settling | at most 300 ns | 255.8 ns | slow_cold | schematic | met |
| divider_top_band | 3.999 to 4.001 | 4 | slow_hot | schematic | met |
| phase_noise | at most -100 dBc/Hz | -124.2 dBc/Hz (estimate) | typical | schematic | met |
| phase_noise_stretch | at most -110 dBc/Hz | -124.2 dBc/Hz (estimate) | typical | schematic | met |
| power | at most 18 mW | 5.93 mW | typical | schematic | met |
| bias_startup | at least 0.95 | 1.000 | every corner | schematic | met |
| system_typical | at least 0 MHz | 11.32 MHz, band 18, done at 8.50 us | typical | schematic | met |
| system | at least 0 MHz | -0.90 MHz, band 12 | fast_cold | schematic | open |
| model rows, model_agreement | | not built | | model | open |
| logic_bench, logic_reset | | not built | | RTL | open |
| flow rows | | not built | | flow | open |

The search finds a band with a positive margin at typical (11.32 MHz),
slow_hot (4.16 MHz) and slow_cold (42.73 MHz). At fast_cold it ends in
band 12, whose mid-rail frequency is 6.3 MHz below the target, and the
band tunes only 5.4 MHz above mid-rail. At typical and slow_hot the
measured bands (0, 15, 16 and 31) reverse their tuning gain above a tune
of 1.1 V, and at fast_cold the gain there falls to 0.6 to 1.6 MHz/V,
because the varactors invert (doc/failures.rst, entry 4). The window
above mid-rail is therefore short. Band 0
does not reach full amplitude at slow_cold, because the tail leaves
saturation (entry 3). Both need the tank common mode raised, which is the
next design step.

The frequencies are from transients with a 10 ps maximum step, which
reads them about 0.19 % (4.6 MHz) low. Run D1 gave band 16 at mid-rail as
2.42504, 2.42852 and 2.42941 GHz at steps of 10, 5 and 2.5 ps, which
follows the trapezoidal rule's error in the square of the step. The bias
is the same in every bench, so the margins and ranges, which are
differences, carry little of it.

The phase noise is an estimate. ngspice has no periodic noise analysis, so
the figure is Leeson's formula with the loaded Q from the tank's impedance
with every load attached, the noise factor from .noise device noise at the
tank, and the amplitude from a transient.

### 1.1 Run times

Each ngspice run is one thread. The table gives the elapsed time of the
longest corner of each bench in run W2, taken from its run folder. The
system bench's four corners started together with the short benches,
and eight ngspice runs were seen at a time on the 8 cores, so each run had
a core and its elapsed time stands for its CPU time. The CPU time of each
run was not recorded separately.

| bench | minutes | corner |
|---|---|---|
| system | 27.2 | fast_cold |
| startup | 3.0 | slow_hot |
| tune_mid | 2.1 | fast_cold |
| tune_high | 1.2 | typical |
| tune_low | 1.1 | typical |
| noise | 1.1 | typical |
| divider | 0.7 | slow_hot |
| power | 0.6 | typical |
| bias_start | under 0.1 | every corner |

The whole of run W2 took 30.7 minutes of wall time and 123.5 minutes of
CPU time, with the planted fault's run taking 44 s of it. The system bench
is above its ceiling of 20 minutes of one core, at 24.8 elapsed minutes at
typical (doc/failures.rst, entry 6).

### 1.2 Runs

The figures in this datasheet and in doc/failures.rst come from these
runs, all on the schematic.

| run | what was run |
|---|---|
| W1 | `signoff run signoff/clutank.toml`, whole, before the system bench's tolerance fix (failure 6), with a 45-minute time-out |
| S1 | `signoff sim signoff/clutank.toml system --corner typical`, before the same fix |
| W2 | `signoff run signoff/clutank.toml`, whole, after the fix |
| D1 | the system deck cut to 0.4 us with `signoff sim` at typical, at maximum steps of 10, 5 and 2.5 ps |

## 2 Interface

The oscillator's top level, clutank_vco, has these ports.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enables the reference and the core; low parks the tail off |
| tune | input | varactor control from the loop filter, 0.5 to 1.3 V in lock |
| band0 to band4 | input | bank code from clutank_cal; band 0 is the lowest frequency |
| out_p, out_n | output | buffered tank, rail to rail, for the synthesizer's prescaler and the divider |
| div4 | output | out_n divided by 4, the counter's clock |

The calibration logic, clutank_cal, has these ports.

| port | direction | function |
|---|---|---|
| clk_ref | input | 40 MHz reference |
| rst_n | input | asynchronous reset |
| start | input | a rising edge begins a search; low aborts it and clears both clock domains |
| target[16:0] | input | the channel's divide ratio N.F, 7 integer and 10 fraction bits, 57.5 to 65.0 |
| div4 | input | from clutank_vco |
| band[4:0] | output | bank code |
| hold | output | asks the synthesizer to clamp the tune at mid-rail |
| busy, done, error | output | search status |

## 3 Calibration

The synthesizer raises en and start together. clutank_cal asserts hold and
waits 16 reference cycles (400 ns) for the amplitude. It then decides the
bank bits from the MSB down. Each trial waits 2 cycles, counts div4 edges
over 48 cycles and waits 4 cycles for the count to cross into the reference
domain, 54 cycles in all. A count above N.F x 12 clears the bit. After the
five bits the neighbour on the target's side is counted, and the nearer of
the two codes is kept. done rises and hold falls 340 cycles (8.5 us) after
start. The window is fixed at 48 cycles, because the tuning range of each
band is budgeted for the count resolution of that window (3.3 MHz).

While hold is high the synthesizer must clamp the tune at vdd/2 through its
loop filter. The tune must be within 20 mV of vdd/2 before the first count,
which begins 400 ns after start, so the clamp's time constant must be
100 ns or less from a discharged filter.

The search ends at once with done and error, and band returns to 16, if no
div4 edge arrives within 8 cycles of a window's start, or if the count's
acknowledge does not return within 8 cycles of the window's end.

## 4 Set-up

The flow needs these tools on the path.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the d_cosim code model and Icarus's ivlng.so | every bench |
| Icarus Verilog 13 | the calibration logic, alone and inside ngspice |
| tclsh 8.6 with tcllib | measurement scripts and their tests |
| SKY130 PDK (sky130A) in $PDK_ROOT | device models and the kit's flip-flop netlist |

Two commands do all the set-up and checking.

| command | what it does |
|---|---|
| `make` | builds the logic and runs the whole oscillator with the band search for 2.45 GHz at typical, printing the band found and its frequency |
| `make test` | runs the tcltest cases, the logic testbench, then `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which installs its Debian packages, builds from source,
calls `make test` and prints signoff/pending. `make varactor` runs the
varactor's C-V bench at four corners, outside CI.

## 5 Contents

The repository holds these folders.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; clutank_bank.spice is generated by gen_bank.tcl |
| rtl/ | clutank_cal, clutank_counter and the clock gate in SystemVerilog |
| benches/ | one ngspice deck a bench, the fixture around clutank_vco and the d_cosim wrapper |
| tcl/ | measurement procedures and the post scripts of the benches |
| tests/ | tcltest cases, the logic testbench and its frequency stand-in, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design failures |

The inductor (spice/clutank_inductor.spice) is the one ideal element of the
IP. Magic extracts no inductance, so it stays a lumped model of 2.5 nH with
3.2 ohm of series loss (Q = 12 at 2.45 GHz) and its winding and substrate
capacitance, outside the drawn core. Every other block is made of the kit's
devices.
