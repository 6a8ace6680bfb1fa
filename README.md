# Clutank

Clutank is a 2.30 to 2.60 GHz LC voltage-controlled oscillator IP for the
fractional-N synthesizer of a short-range transceiver on SKY130. It runs
from 1.62 to 1.98 V over -40 to 85 C. A complementary cross-coupled core
drives a tank made of a lumped 2.5 nH differential inductor, a 5-bit binary
MIM bank and a pair of pfet_01v8 varactors. At every power-up a calibration
state machine holds the tune line at mid-rail, counts divided oscillator
edges over 24 or 48 cycles of the 40 MHz reference, and binary-searches the
bank for the band that holds the synthesizer's target.

The PMOS pair's gates are AC-coupled to the tank through MIM capacitors and
biased from vbp, so the tank common mode is set at the NMOS pair's joined
sources. A common-mode loop holds it on a reference, cm_ref, that a PNP
bandgap sets from 0.93 V at -40 C to 1.12 V at 85 C, where the varactors'
tuning gain is flattest: an amplifier compares the inductor's centre tap
with cm_ref and drives an NMOS device beside a poly resistor under the
sources. The core is drawn in Magic, and every bench simulates its
extracted netlist.

```
             vdd                                    en
              |                                      |
        +-----------+  bias_p   +--------------------+------------+
        |  bias     |---------->| core: PMOS tail, PMOS pair with |
        | (beta-mul,|  vbp      | AC-coupled gates, NMOS pair,    |
        |  replica, |---------->| common-mode device at sources   |
        |  start-up)|           |   tank_p ===+=== tank_n         |
        +-----------+           |   varactors | bank (band[4:0])  |
        | reference | cm_ref    +-------------+-------------------+
  hold->| (PNP,     |---+          |  inductor (lumped, Q 12)  |
        |  filter)  |   |          +------------ ct -----------+
        +-----------+   +-> cm amplifier <-------+
                             cm_gate -> common-mode device
                       tank_p -> buffer -> out_p -> synthesizer prescaler
                       tank_n -> buffer -> out_n -> divider (TSPC /4) -> div4
   clk_ref 40 MHz, target --> clutank_cal <-- div4
                              band[4:0], hold, busy, done, error
```

The datasheet is doc/datasheet.rst. signoff/pending lists each open item
with its reason.

## 1 Results

The table gives each row of the specification with its figure from run
CI13, a clean-clone run of the revision before the model's table drives
went from 14 to 10 ps, or from the run that the row names, with the core
extracted from its layout and the bias, reference, common-mode amplifier,
buffers, divider and inductor as schematic. Each figure is the worst of
the corners that the row names, and the corner column says which. The
model rows run 8 mismatch samples at each corner; in run CI13 one table
drive at fast_cold failed the tables' settling check at 14 ps
(doc/failures.rst, entry 36), so they give run J6's figures, on this
revision's tables at 10 ps. Open items are in signoff/pending, and
doc/datasheet.rst gives every corner.

| row | limit | figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| low_band_reach | at most 2.30 GHz | 2.278 GHz | fast_cold | extracted core | CI13 | met |
| high_band_reach | at least 2.60 GHz | 2.615 GHz | slow_hot | extracted core | CI13 | met |
| mid_overlap | at least 30 % | 70.7 % | fast_cold | extracted core | CI13 | met |
| kvco_ratio_band0 | at most 3.0 | 2.10 | slow_hot | extracted core | CI13 | met |
| kvco_ratio_band16 | at most 3.0 | 1.84 | fast_cold | extracted core | CI13 | met |
| kvco_ratio_band31 | at most 3.0 | 2.18 | fast_cold | extracted core | CI13 | met |
| amplitude | at least 0.8 Vpp | 1.16 Vpp | slow_hot | extracted core | CI13 | met |
| settling | at most 300 ns | 235.9 ns | slow_cold | extracted core | CI14 | met |
| divider_top_band | 3.999 to 4.001 | 4 | slow_hot | extracted core | CI13 | met |
| model_overlap | at least 30 % | 70.3 % | fast_cold, of the four | model, extracted-core tables | J6 | met |
| model_calibration_time | at most 10 us | 6.71 us | every corner | model, extracted-core tables | J6 | met |
| model_tune_low | at least 0.5 V | 0.692 V | slow_cold, of the four | model, extracted-core tables | J6 | met |
| model_tune_high | at most 1.3 V | 1.138 V | slow_hot, of the four | model, extracted-core tables | J6 | met |
| model_agreement | at most 0.5 % | 0.439 %, tables at 14 ps; 0.441 % with tables and core at 10 ps (J4) | slow_hot | model against extracted core | CI13 | met |
| phase_noise | at most -100 dBc/Hz | -104.4 dBc/Hz, every path (estimate) | typical | extracted core | CI13 | met |
| phase_noise_stretch | at most -110 dBc/Hz | -104.4 dBc/Hz, every path (estimate) | typical | extracted core | CI13 | missed (stretch, gates nothing) |
| power | at most 18 mW | 8.44 mW | typical | extracted core | CI13 | met |
| system_typical | at least 0 MHz | 22.3 MHz, band 20, done 6.725 us after start | typical | extracted core | CI13 | met |
| system | at least 0 MHz | 16.0 MHz, band 12 | fast_cold | extracted core | CI13 | met |
| bias_startup | at least 0.95 | 1.000 | every corner | schematic | CI13 | met |
| logic_bench | at most 0 | 0 failed of 59 cases | | RTL on the model | CI13 | met |
| logic_reset | at most 0 | 0 unknown outputs | | RTL | CI13 | met |
| flow_slack_slow | at least 0 ns | 0.083 ns | ss_n40C_1v60 library | routed logic | CI13 | met |
| flow_slack_fast | at least 0 ns | 0.074 ns | ff_n40C_1v95 library | routed logic | CI13 | met |
| flow_violations | at most 0 | 0 | | routed logic | CI13 | met |

The project's own rows are given in the table below. Their limits are in
signoff/clutank.toml and signoff/clutank_core.toml.

| row | limit | figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| reference_startup | at least 0.99 | 1.000 | every corner | schematic | CI13 | met |
| reference_line | at most 25 mV | 20.0 mV | slow_hot | schematic | CI13 | met |
| reference_offset | at most 10 mV | 7.12 mV, sigma over 30 seeds | typical, of the four | schematic | CI13 | met |
| reference_settling | at most 400 ns | 181 ns | slow_cold | schematic | CI13 | met |
| reference_hold_step | at most 1 mV | 0.26 mV | fast_cold | schematic | CI13 | met |
| cm_amp_noise | at most 4 nV/rtHz | 9.76 nV/rtHz | slow_hot | schematic | CI13 | missed, listed |
| cm_loop_gain | at least -30 dB | -19.3 dB | slow_cold | extracted core, at rest | CI13 | met |
| cm_loop_overshoot | at most 10 % | 3.6 % | typical | extracted core | CI13 | met |
| cm_loop_error | at most 20 mV | 7.2 mV | slow_hot | extracted core | CI13 | met |
| startup_cm_20mv | at most 300 ns | 297.6 ns | slow_hot | extracted core | CI14 | met |
| startup_cm_10mv | at most 400 ns | 317.6 ns | slow_hot | extracted core | CI14 | met |
| startup_preset | at most 50 mV | 115.5 mV | slow_hot | extracted core | CI13 | missed, listed |
| phase_noise_paths | at most -100 dBc/Hz | -104.4 dBc/Hz, band 20 | typical | extracted core | CI13 | met |
| cm_noise_phase_noise | at most -130 dBc/Hz | -109.4 dBc/Hz, band 16 | fast_cold | extracted core, tap noise at rest | CI13 | missed, listed |
| bias_power_cycle | at least 0.95 | 1.000 | every corner | schematic | E5 | met |
| bias_power_down_dip | at least -50 mV | -22.7 mV | fast_cold | schematic | E5 | met |
| model_tune_low_typical | at least 0.5 V | 0.797 V | typical | model, extracted-core tables | J6 | met |
| low_band_reach_fast_hot | at most 2.30 GHz | 2.184 GHz | ff, 85 C, 1.62 V | extracted core | CI13 | met |
| high_band_reach_fast_hot | at least 2.60 GHz | 2.632 GHz | ff, 85 C, 1.62 V | extracted core | CI13 | met |
| kvco_ratio_band0_fast_hot | at most 3.0 | 2.11 | ff, 85 C, 1.62 V | extracted core | CI13 | met |
| kvco_ratio_band16_fast_hot | at most 3.0 | 1.92 | ff, 85 C, 1.62 V | extracted core | CI13 | met |
| kvco_ratio_band31_fast_hot | at most 3.0 | 1.76 | ff, 85 C, 1.62 V | extracted core | CI13 | met |
| bank_step_error (clutank_core) | at most 0.5 LSB | 0.052 LSB, 8 mismatch samples | every corner, worst | extracted core | CI13 | met |

The phase_noise row's figure counts every path by which .noise device
noise reaches the frequency in lock, in band 20 at vdd/2: the tank's
Leeson term, and the centre tap's, the tail gate's and the PMOS gates'
noise at 1 MHz times the frequency's change per volt of each, read from
steps in lock (doc/datasheet.rst, section 4.2). phase_noise_paths, a row
of the project's own, judges the same figure. Both are met since the
nfet sinks' bias is filtered (doc/failures.rst, entries 29 to 34). At half an LSB every code
step still lowers the capacitance, so the bank stays monotonic. The drawn core has zero DRC errors in Magic's and the
kit's KLayout rules and matches its schematic in LVS (run CI7). Every
row that run CI5 also ran gives the same figure in runs CI6 and CI7,
except those that the search's shorter windows change: the calibration
time, the system row's done time, the logic bench's cases and the flow's
slack. The
crossing of slow transistors with
low resistors and capacitors cannot be a row at an existing corner, and
make crossings gives band 0 a gain ratio of 1.62 there (run C2).

The table below gives the figures that the benches print beside the rows,
at each corner (run CI3, extracted core). The ranges below and above
mid-rail are the frequency that a band tunes from its mid-rail frequency
down to a tune of 0.5 V and up to 1.3 V.

| figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| band 0 at mid-rail (GHz) | 2.182 | 2.083 | 2.143 | 2.310 |
| band 31 at mid-rail (GHz) | 2.636 | 2.560 | 2.681 | 2.757 |
| band 0 below / above mid-rail (MHz) | 23.2 / 21.4 | 16.7 / 29.3 | 19.0 / 30.6 | 28.8 / 13.1 |
| band 31 below / above mid-rail (MHz) | 35.1 / 30.4 | 29.4 / 48.3 | 29.9 / 45.5 | 37.2 / 14.0 |
| tank common mode (V) | 1.032 | 1.112 | 0.927 | 0.931 |
| tail saturation margin (V) | -0.040 | -0.103 | +0.012 | +0.085 |
| band found for 2.45 GHz | 20 | 25 | 20 | 12 |
| df/dCM, band 0 / 31 (MHz/V) | -140 / -271 | -74 / -183 | -260 / -558 | -316 / -517 |

The tail sits below its saturation voltage at the tank's peak at slow_hot,
because the amplitude is limited by the supply rather than by the current.
Every row holds there, and the plan's 50 mV margin is listed
(doc/failures.rst, entry 10). The common mode moves the frequency more
than the tune does, so the common-mode loop's noise matters
(doc/datasheet.rst, section 4.1, and signoff/pending).

The tune and agreement benches run at a maximum step of 14 ps, where
ngspice's trapezoidal rule reads an LC oscillator about 0.4% low, and
their scripts put that back from the steps taken
(measure::trapezoid_frequency): the corrected readings lie within
0.06 MHz of those at 5 ps in band 0 at typical and 0.45 MHz above them in
band 31 at slow_hot (run J1). The model's table drives run at 10 ps and
take the rule's tan(x) / x out of each capacitance; at 14 ps their
settling check failed at fast_cold (doc/failures.rst, entry 36). The system bench runs
at 14 ps with its reference's period stretched by the rule's 0.39% at
2.45 GHz, so that the search counts what the circuit would, and reads its
frequencies and done time back in the circuit's terms; at typical its
margin read 22.30 MHz, against 21.98 MHz at 7 ps (run J2).
The cm_loop, noise_cm and stepped noise runs, which read the common mode
or the frequency's changes, run at 20 ps (doc/failures.rst, entry 35).
Each tune level is read over the last 20 ns of its hold, and the first is
held 500 ns, so the swing and the common-mode loop have settled
(doc/failures.rst, entry 21).

The phase noise is an estimate, because ngspice has no periodic noise
analysis. The tank's term is Leeson's formula: the noise current is the
.noise current through a 0 V source that shorts the tank differentially
in the whole oscillator with the extracted core, which also stops the
regeneration, and the tank's capacitance and loss come from a
large-signal drive at the oscillation's own frequency and amplitude,
where the core's net negative conductance equals the tank's loss. The
bias paths take each device's .noise density at the operating point with
the tank still, and the frequency's sensitivities from the oscillator
running in lock. At typical the tank's term is -124.4 dBc/Hz, the common
mode's path -112.6, the tail's -118.8 and the PMOS gates' -110.6, and
their sum -104.4 (run CI13).

### 1.1 Run times

Each ngspice run is one thread. The total analysis time that ngspice
prints is wall-clock time, not CPU time: a deck run alone and then on a
core that a busy loop shared printed 5.2 and 10.3 s for 3.9 and 3.3 s of
CPU (run K1). Every deck therefore prints cpu_s, its own CPU time from
/proc, and the model and agreement commands print that of their ngspice
runs. The table gives each bench's runs in run CI13, their CPU time in
all and the largest, and the largest in run CI7, on a faster machine with
the earlier circuit and steps (5 ps for the tune and agreement benches
and the table drives, 7 ps for the system bench, 10 ps for cm_loop and
the stepped noise runs).

| bench | runs in CI | CPU s in all, CI13 | largest, CI13 | corner | largest, CI7 |
|---|---|---|---|---|---|
| system | 4 | 15,149 | 4815 | fast_cold | 2254 |
| agreement | 4 | 3660 | 1168 | fast_cold | 670 |
| tune_mid | 5 | 3205 | 892 | fast_cold | 524 |
| startup | 4 | 3160 | 900 | fast_cold | 300 |
| cm_loop | 4 | 2734 | 1110 | fast_cold | 471 |
| noise_cm | 4 | 2259 | 840 | fast_cold | (in noise) |
| tune_high | 5 | 1956 | 545 | fast_cold | 337 |
| tune_low | 5 | 1803 | 460 | ff, 85 C, 1.62 V | 315 |
| noise | 1 | 1064 | 1064 | typical | 504 |
| model, tables and search | 33 | 4854 in 32 | 211 | fast_cold | 85 |
| divider | 1 | 372 | 372 | slow_hot | 111 |
| power | 1 | 169 | 169 | typical | 45 |
| reference_start, reference_line, reference_offset, cm_amp, cm_ac, bias_start | 4 each, reference_offset 120 | 207 | 38 | slow_hot | under 9 |

The model's table drives ran at 14 ps in run CI13; at 10 ps, where they
run now (doc/failures.rst, entry 36), a model run took 128 to 178 CPU
seconds with 8 runs on the machine (run J6).
bias_cycle, which came after run CI13, took 47 to 52 CPU seconds a
corner with four runs on the machine (run E5).

Run CI14, the whole of `.ci/run` on a clean clone with bias_cycle
added, took 50 minutes of wall time on 8 cores; its four system runs
ended 26 to 36 minutes in. Every row gave the figure of run CI13, or
of run J6 for the model's, but startup_cm_20mv and startup_cm_10mv at
slow_hot, 297.6 and 317.6 ns, and settling at slow_cold, 235.9 ns, which
the longer xn12 moved (doc/failures.rst, entry 37).
Run CI13, the whole of `.ci/run` on a clean clone, took 101 minutes of
wall time on 8 cores, and the oscillator's configuration's runs took
40,600 CPU seconds. The locked limits put the system rows first, so the
four system runs start at once; they ended 58 to 84 minutes in, the rows
of the project's own ended at 94 minutes, and the five faults took 6
minutes after them. The core's configuration, with 2 jobs of its own,
ended 15 minutes in. The same machine ran tune_low at typical at 5 ps in
745 CPU seconds (run J1) against 315 at fast_cold in run CI7, and runs
CI11 and CI12 on it, with the earlier steps, passed the system runs'
100-minute time-out (doc/failures.rst, entry 35). Its CPU time per
Newton iteration grows with the load: one iteration of the system deck
took 1.06 ms run alone and about 2.3 ms with 16 runs on the 8 cores
(runs K6 and K7). The rows of the project's own now list the fast-hot
tune runs first, so the longest of them start first.

Run CI4 gave the oscillator's configuration 12 jobs and ran the core's
beside it at the lowest priority, and a bank_cap run of 21 CPU seconds
then passed its 30-minute time-out (doc/failures.rst, entry 26). `make
test` gives the oscillator's configuration 8 jobs and the core's 2 of
its own at normal priority. The model's table drive holds the common
mode with an ideal servo that settles within 15 ns, in place of the
amplifier's 150 ns. The logic in the system bench runs in a library
that Verilator builds, because Icarus's d_cosim shim left some runs asleep
at their first step when several started together (doc/failures.rst,
entry 27). Magic writes every finger of the extracted core as a
transistor, and tcl/merge_fingers.tcl joins parallel fingers before
simulation.

`make flow` took 211 seconds of wall time on 2 cores (run F1), of which
pin access and detailed routing took about two thirds.

### 1.2 Runs

The figures in this README and in doc/failures.rst come from these runs.
Runs X1 to X10 used decks outside the repository, equal to the tune bench
with the core's sizes as parameters, on the schematic.

| run | what was run |
|---|---|
| W2 | `signoff run signoff/clutank.toml`, whole, with the first DC-coupled core, schematic |
| W3 | `signoff run` on signoff/clutank.toml and signoff/clutank_core.toml, whole, extracted core, system bench at 10 ps |
| S3 | `signoff sim signoff/clutank.toml system` at the four corners, extracted core, 7 ps |
| H1, H2 | the system deck at typical with a maximum step of 5 ps and 3.5 ps, extracted core |
| C1 | `make crossings`, extracted core, before the common-mode loop |
| C2 | `signoff sim crossings/clutank_crossings.toml tune_low --corner slow_low_rc`, extracted core, with the loop |
| V1 | `make varactor`, the varactor C-V sweep over common mode and swing |
| T1 | the three tune benches at the four corners, schematic before the core was drawn |
| R1 | startup, power, divider, noise and bias_start at the four corners, schematic |
| U1, U2 | startup at slow_cold, schematic, before and after the faster tail-gate slew |
| X1 to X7 | the core's sizing, from the first AC-coupled cut to the committed sizes |
| X8 to X10 | attempts at the crossing of fast process, 85 C and 1.62 V |
| F0 | `make flow` with tests/faults/flow_binary_prescaler.patch applied |
| F1 | `make flow` on 2 cores |
| F2 | the flow of run F1 with CTS_ARGS empty, timed by flow/judge_corner.tcl |
| W1 | `signoff run signoff/clutank.toml`, the first whole run, schematic |
| S1 | `signoff sim signoff/clutank.toml system` at typical, before `.option xtrtol=7`, schematic |
| T2 | `signoff sim` of the three tune benches at typical, extracted core |
| T3 | the model bench at typical while its drive was being set up, extracted core |
| M1 | `signoff sim signoff/clutank.toml model agreement` at the four corners, tables at band 16's amplitude |
| M2 | `make model-tables` with the tables of run M1 |
| M3 | `make model-tables` with the committed tables, for the tuning curves |
| A2 | `signoff sim signoff/clutank.toml agreement` at the four corners, tables at both end bands after 300 ns of drive |
| X11 | the tables at seed 0 with band 0 and band 31 setting the amplitude, at slow_cold and fast_cold, by a script outside the repository |
| X12 | the drive deck at typical and slow_hot in band 0, recorded from its start |
| X13 | the committed tables at seed 0 at the four corners, and the model's frequencies against the core of run A2 |
| X14 | the tables with windows at 30, 60 and 90 ns after a band switch inside one run |
| CI1 | `.ci/run` on a clean clone with tables after 300 ns of drive, stopped in its fault phase after about 70 minutes, with every row passed |
| CI2 | `.ci/run` on a clean clone, before the common-mode loop |
| L1 | the tune decks with an ideal integrator and an ideal cm_ref in place of the amplifier and reference, outside the repository, schematic, for the device's size and the resistor's range |
| L2 | `signoff sim signoff/clutank.toml cm_loop` at the four corners and at fast process, 85 C and 1.62 V, extracted core |
| L3 | `signoff sim` of the three tune benches at the four corners and at the fast-hot crossing, extracted core, first level held 500 ns |
| L4 | `signoff sim signoff/clutank.toml startup` at the four corners, extracted core, with the reference's follower |
| L5 | the startup bench at the four corners before the follower, and the same deck at fast_cold with the reference's inner nodes saved |
| R2 | `signoff sim` of reference_line and reference_start at the four corners, with the follower |
| P1 | `signoff sim signoff/clutank.toml cm_amp` at the four corners and the fast-hot crossing, and the amplifier's development runs |
| N1 | the noise bench at typical and fast_cold, extracted core, with the tank shorted differentially |
| L6 | `signoff sim signoff/clutank.toml cm_ac` at the four corners, with the loop opened at the amplifier's input |
| A1 | `signoff sim signoff/clutank.toml agreement` at the four corners, with the common-mode loop in the drive and windows at 30, 60 and 90 ns |
| A3 | the same with windows at 150, 250 and 350 ns |
| A4, A5 | the same with windows at 100, 150 and 200 ns, and then with the probes stepped inside one drive |
| S4 | `signoff sim signoff/clutank.toml system` at the four corners, extracted core, with the common-mode loop |
| CI3 | `.ci/run` on a clean clone of the loop's revision, before cm_loop_gain and the listing of the model rows; it ended in SIGNOFF FAIL on the four model rows of entry 25, which were not yet listed |
| D1 | tune_low at the four corners and tune_high at typical and slow_hot with every hold doubled (1000 ns first, 100 ns after), by decks outside the repository, extracted core |
| K1 | a deck of 2 million time points run by ngspice alone and beside a busy loop on the same core, for the meaning of its printed time |
| K2 | `signoff sim signoff/clutank.toml tune_low --corner typical` with and without `.option klu` in benches/fixture.spice |
| K3 | the system deck of run CI5 at typical, cut to 0.4 us, with and without the fixture's `.option klu`, run alone |
| CI4 | `.ci/run` on a clean clone of the loop's revision with cm_loop_gain and the model rows listed; it ended in SIGNOFF FAIL when a bank_cap run of the core's configuration, run at the lowest priority, passed its 30-minute time-out |
| Q1 | a replay of run CI3's CPU time per run on 8 cores for 8 and 12 jobs, by a script outside the repository |
| A6 | `signoff sim signoff/clutank.toml agreement` at the four corners, an ideal integrator of 1 mS into 1 pF in the table drive, windows at 30, 60 and 90 ns, the balance moved to the settled conductance |
| A7 | the same at slow_cold without moving the balance |
| M4 | `signoff sim signoff/clutank.toml model --samples 8` at the four corners with the drive of run A6 and probes from 1.0 and 1.6 Vpp |
| M5 | the same at slow_hot and slow_cold with probes from 0.8 and 1.2 Vpp |
| M6 | the same with 1 Mohm and clamp diodes at the integrator |
| M7 | `signoff sim signoff/clutank.toml model --samples 8` at the four corners with the committed drive: 3 mS into 1 pF and 330 kohm, probes read at 20 ns |
| A8 | `signoff sim signoff/clutank.toml agreement` at the four corners with the committed drive |
| CI5 | `.ci/run` on a clean clone of the revision with the servo in the table drive; SIGNOFF OPEN on the oscillator's configuration, with only listed rows open, and SIGNOFF PASS on the core's |
| R3 | the reference_line deck at slow_hot over 32 mismatch seeds, and with the mismatch of one device pair at a time, outside the repository, schematic |
| R4 | the reference with larger and degenerated devices, reference_line, reference_start and startup at the four corners, outside the repository |
| K4 | copies of the system deck at typical run by ngspice side by side, cut to 1 ns and 30 ns, with the logic in Icarus's d_cosim shim and then in a Verilator library, outside the repository |
| S5 | `signoff sim signoff/clutank.toml system --corner typical` with the logic in a Verilator library and 48-cycle windows for every bit, extracted core |
| S6, S7 | the same with 24-cycle windows for bits 4, 3 and 2, at typical and at fast_cold |
| M8 | `make model` with the committed typical tables and 24-cycle windows for bits 4, 3 and 2 |
| M9, M10 | `signoff sim signoff/clutank.toml model` at slow_hot, and at typical, slow_cold and fast_cold, with the same windows |
| F3 | `signoff sim signoff/clutank.toml flow` with the same windows |
| G1 | `tclsh tests/logic.tcl` with the same windows |
| Q2 | a replay of run CI5's CPU time per run, scaled to this machine's speed in runs S6 and S7, for 8 to 16 jobs, by a script outside the repository |
| N2 | `signoff sim signoff/clutank.toml noise` at the four corners with the band-16 sensitivity run, extracted core |
| N3 | the noise deck at typical with a noise summary of the centre tap at 1 MHz by device, outside the repository |
| CI6 | `.ci/run` on a clean clone of the revision with the logic in a Verilator library and 24-cycle windows for bits 4, 3 and 2; SIGNOFF OPEN on the oscillator's configuration, with only listed rows open, and SIGNOFF PASS on the core's |
| CI7 | `.ci/run` on a clean clone of the revision of run CI6 with the noise bench's band-16 run at every corner; SIGNOFF OPEN on the oscillator's configuration, with only listed rows open, and SIGNOFF PASS on the core's |
| B1 | the noise bench at typical with every path counted, on the circuit of this revision, extracted core |
| B2 | the band-20 current steps into bias_p and vbp in lock at typical, on the same circuit, extracted core |
| B3 to B9 | cuts of a bias filter, outside the repository: startup at slow_hot with 20 pF on vbp (B3), the noise bench with filters on the tail gate and vbp (B4), tune runs at fast_cold with hold falling at 300 ns on that cut (B5), the noise bench with only the tail gate filtered (B6), startup at slow_hot with the filter on bias_n itself (B7) and with an eight-unit replica leg switched by en (B8), and raising hold on the cut of B4 with the oscillator running (B9) |
| B10 | cm_loop at slow_hot with a filtered copy of bias_n and replica legs of one, four and sixteen units and of sixteen behind 3.6 and 7.2 kohm, and at fast_cold with one unit and with sixteen behind 7.2 kohm, on copies of the tree, extracted core |
| B11 | the noise bench at typical on the same cuts, extracted core |
| B12 | startup at slow_hot and slow_cold and bias_start at typical with the last cut, extracted core |
| B13 | `make noise-check` on the last cut: the noise bench and noise_check.sp at typical, extracted core |
| B14 | cm_loop at fast process, 85 C and 1.62 V on the last cut, extracted core |
| B15 | the model bench at slow_cold and fast_cold, 8 samples, on the last cut with the table windows at 60, 120 and 180 ns, extracted core |
| C3 | tune_low at slow_low_rc on the last cut, extracted core |
| CI8 | `.ci/run` on a clean clone of the last cut of the bias filter; SIGNOFF FAIL on the oscillator's configuration, where the model bench gave no tables at 3 of its 32 runs, and SIGNOFF PASS on the core's; 96 minutes of wall time on 8 cores |
| CI10 | `.ci/run` on a clean clone of the revision before the bias filter and the new reference, with the noise bench counting every path; SIGNOFF OPEN on the oscillator's configuration, with only listed rows open, and SIGNOFF PASS on the core's; 93 minutes of wall time on 8 cores |
| R5 | `signoff sim signoff/clutank.toml reference_offset` at the four corners over 30 seeds, and reference_start and reference_line at the four corners, on the previous reference, schematic |
| R6 | variants of the reference by scripts outside the repository: reference_offset over 30 seeds at the slow corners, reference_start, small steps, loop gains and the mismatch of one device group at a time, schematic |
| R7 | the first degenerated reference: reference_offset, reference_start and reference_line at the four corners, the mismatch of one device group at a time at the slow corners, and reference_start at five crossings, schematic |
| L7 | startup at slow_hot and slow_cold with the reference of run R7, before the bias filter, extracted core |
| M11 | the model bench at fast_cold and slow_hot, 8 samples, with the reference of run R7, before the bias filter, extracted core |
| R8 | the committed reference: reference_offset, reference_start and reference_line at the four corners, schematic, and startup at slow_hot and slow_cold before the bias filter, extracted core |
| B16 to B29 | the bias filter drawn again from doc/failures.rst, entries 29 to 32: bias_start at the four corners with hold low (B16) and tied to en (B17), startup at slow_hot with a full-size kick (B18) and as committed (B19), startup at slow_cold (B20), cm_loop at slow_hot (B21) and at fast process, 85 C and 1.62 V (B22), noise at typical (B23), power at typical and fast_cold (B24), tune_low at typical (B25), tune_high at slow_hot (B26), the model at typical (B27) and at fast_cold over 8 samples (B28), cm_amp and cm_ac at typical (B29), extracted core, before the new reference |
| M12 | `signoff sim signoff/clutank.toml model` at the four corners, 8 samples, with the bias filter and the new reference, extracted core |
| N4 | the noise bench at typical on the same tree, extracted core |
| L9 | startup at slow_hot and slow_cold on the same tree, extracted core |
| L10 | cm_loop at slow_hot on the same tree, extracted core |
| A9 | agreement at slow_hot on the same tree, extracted core |
| CI11 | `.ci/run` on a clean clone of the revision before these documents, started while the noise and agreement runs of N4 and A9 were ending; its four system runs reached their 100-minute time-out at about 5,300 CPU seconds each (doc/failures.rst, entry 35), and it had not finished when the documents were written |
| K5 | the system deck at typical cut to 0.25 us, on this revision, with the bias filter's resistor shorted, and on the previous circuit, outside the repository, with `rusage all` |
| K6 | the system deck at typical cut to 0.1 us, on this revision, on the previous circuit and on this revision with the reference replaced by a source, three runs at once, and with the calibration logic replaced by fixed levels, outside the repository, with `rusage all` |
| K7 | the same deck cut to 0.5 and 1.0 us, on this revision and on the previous circuit, beside 12 other runs, outside the repository, with `rusage all` |
| R9 | `signoff sim signoff/clutank.toml reference_offset` at the four corners, 30 seeds each, schematic |
| CI12 | `.ci/run` on a clean clone of the revision before R9, on a machine that ran every bench at 2.5 to 3.3 times its run CI7 CPU time; its four system runs reached their 100-minute time-out at 5,460 CPU seconds (doc/failures.rst, entry 35), after which up to 8 runs of K7 and of the system deck outside signoff shared the machine, so its later CPU and wall times are not figures, and its four agreement runs reached their 60-minute time-out; SIGNOFF FAIL on the oscillator's configuration, where only the system and agreement rows and listed rows failed, with every planted fault caught, and SIGNOFF PASS on the core's |
| J1 | `signoff sim signoff/clutank.toml tune_low --corner typical` and `tune_high --corner slow_hot` at 5, 10 and 14 ps, and tune_mid at fast_cold at 10 ps, extracted core, each read with tcl/post_tune.tcl's correction |
| J2 | `signoff sim signoff/clutank.toml system --corner typical` at 7 ps and, with the reference stretched, at 14 ps, each read with tcl/post_system.tcl's correction, and both decks cut to 0.3 us with `rusage all`, extracted core; a run at 20 ps was stopped unfinished and gave no figure |
| J3 | `signoff sim` of cm_loop at typical and slow_hot, and of noise and noise_cm at typical, with their stepped runs at 20 ps, extracted core |
| J4 | `signoff sim signoff/clutank.toml agreement --corner slow_hot` with the core at 10 ps and the tables at 5 ps, with both at 10 ps and with both at 14 ps, and `model --corner slow_cold`, 8 samples, with the tables at 10 and at 14 ps, extracted core |
| CI13 | `.ci/run` on a clean clone of the revision with the longer steps and the table drives at 14 ps; SIGNOFF FAIL on the oscillator's configuration, where one model run at fast_cold stopped on the tables' settling check (doc/failures.rst, entry 36) and only listed rows failed otherwise, with every planted fault caught, and SIGNOFF PASS on the core's; 101 minutes of wall time on 8 cores |
| J5 | the bank drive of run CI13's model run at fast_cold, sample 2, run again by ngspice at 29 steps a period and read with tables.tcl's procedures, by a script outside the repository; and `signoff sim signoff/clutank.toml model` at the four corners, 8 samples, with the table drives at 29 steps a period, extracted core |
| J6 | `signoff sim signoff/clutank.toml model` at the four corners, 8 samples, with the table drives at 10 ps, extracted core |
| E1 | the kit's n-diffusion resistor, w=0.42 l=18, pulled below its body by a current ramp, and a diode of its model with the sidewall potential raised from 0.2 to 0.3 V, by decks outside the repository |
| E2 | the whole oscillator, extracted core, band 16, tune 0.9 V through 100 ohm and 10 pF, hold low, out_p, out_n and div4 each loading a dfxtp_1 clock pin, supply ramped in 20 ns with en through 100 ohm, en falling at 1.0 us with a 0.2 ns edge, at the four corners with xn12 at 0.15 um, by a deck outside the repository |
| E3 | `signoff sim signoff/clutank.toml bias_cycle` at the four corners with a 1 ns step and xn12 at 0.15 um, schematic |
| E4 | bias_cycle at the four corners at 10 ps with xn12 at 0.15 um, schematic |
| E5 | bias_cycle at the four corners with xn12 at 4 um, schematic |
| E6 | startup at slow_hot and slow_cold with xn12 at 4 um, extracted core |
| E7 | the deck of run E2 to 2.2 us, en low for 300 ns, with xn12 at 4 um, at the four corners, extracted core |
| E8 | bias_cycle with xn12 at 4 um at fast_cold at 85 C and 1.98 V, at slow_cold at 85 C and 1.98 V, and at fast_cold at 1.62 V, schematic |
| CI14 | `.ci/run` on a clean clone of the revision with xn12 at 4 um and bias_cycle; SIGNOFF OPEN on the oscillator's configuration with only listed rows failed and every planted fault caught, and SIGNOFF PASS on the core's; 50 minutes of wall time on 8 cores |

## 2 Interface

The oscillator's top level, clutank_vco, has these ports.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enables the references, the common-mode loop and the core; low parks the tail off and cm_gate at its preset. The output buffers have no enable and still draw supply current while en is low |
| hold | input | from clutank_cal; high shorts cm_ref's filter resistor, so cm_ref follows the reference during start-up and the search |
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

The synthesizer raises en and start together. clutank_cal raises hold on
the third reference edge after start, 50 to 75 ns after it, and waits 16
reference cycles (400 ns) for the amplitude, so the first count begins
450 to 475 ns after start. It then decides the bank bits from the MSB
down. Each trial waits 2 cycles, counts div4 edges
over its window and waits 4 cycles for the count to cross into the
reference domain. Bits 4, 3 and 2 count over 24 cycles (30 cycles a trial),
and a count above N.F x 6 clears the bit. Bits 1 and 0 count over 48 cycles
(54 a trial), and a count above N.F x 12 clears the bit. After the five bits
the neighbour on the target's side is counted over 48 cycles, and the
nearer of the two codes is kept. done rises and hold falls 269 cycles
(6.725 us) after start. The band holds the target inside a tune of 0.5 to
1.3 V only near the temperature at which it was found, and it is held
until the next start. The synthesizer must start a new search after the
die temperature has moved.

The tuning range of each band is budgeted for the count resolution of the
48-cycle window (3.3 MHz), which decides bits 1 and 0 and the neighbour.
A short window resolves 6.7 MHz. A wrong decision there can only leave the
search on that trial code or its neighbour, because the later trial codes
lie at least two steps from it, and the full windows then resolve it
(architecture, section 5). The logic bench counts a target 5 MHz on each
side of every code that bits 4, 3 and 2 count.

hold also goes to clutank_vco, where it shorts the resistor of cm_ref's
filter and that of the bias filter in clutank_bias, so that the common
mode and the bias follow their references from enable to the end of the
search and are filtered in lock. The bias filter's resistor is also
shorted for 159 to 322 ns after en rises, whatever hold does. The
benches' fixture holds hold high unless a bench drops it, as the search
does. The startup bench takes its
common-mode figures (startup_cm_20mv, startup_cm_10mv) with hold high from
enable. With hold raised by clutank_cal 50 to 75 ns after start, cm_ref's
filter resistor is in circuit until then, and the common mode settles
later.

While hold is high the synthesizer must clamp the tune at vdd/2 through its
loop filter. The tune must be within 20 mV of vdd/2 before the first count,
which begins 400 ns after hold rises, so the clamp's time constant must be
100 ns or less from a discharged filter.

The search ends at once with done and error, and band returns to 16, if no
div4 edge arrives within 8 cycles of a window's start, or if the count's
acknowledge does not return within 8 cycles of the window's end.

### 3.1 Logic implementation

clutank_cal runs in two clock domains. Only the prescaler and the
synchronizers of clutank_counter run at div4, and the 10-bit upper count
runs at a quarter of that rate. The clocks are given in the table below.

| clock | source | period |
|---|---|---|
| clk_ref | port clk_ref | 25 ns |
| div4 | port div4 | 1.379 ns, the top band at the fast corner |
| gated_div4 | clock gate output (sky130_fd_sc_hd__dlclkp_1) | as div4 |
| prescale_clock | clock buffer after the prescaler MSB (sky130_fd_sc_hd__clkbuf_1) | 4 x div4 |

run gates div4 at the clock gate, and clear resets the prescaler. The
prescaler is a two-bit Johnson ring, so only an inverter lies between its
registers, and its MSB clocks the upper count on its falling edge. The
count's LSB is decoded from the ring on its way to the reference domain.
run, clear and the acknowledge cross through two-register synchronizers,
and the count is read only after the acknowledge has fallen.

flow/clutank_cal.sdc bounds each crossing with set_max_delay, with the
clock latency ignored and no hold check. The bound is one div4 period for
run, clear and the acknowledge, and one reference period for the count.
The count reset from the div4 synchronizers changes only while the gated
clock is stopped, so it is bounded by one div4 period and has no removal
check. Every path carries a 5 % derate, early and late, on cells and nets.

`make flow` takes the logic through OpenROAD-flow-scripts on sky130hd with
a slow and a fast corner, then times the routed netlist and its extracted
parasitics in OpenSTA with one library loaded at a time. The slow library
is ss_n40C_1v60, where a dfrtp_1 is about 4 % slower than at ss_100C_1v60,
and the fast one is ff_n40C_1v95. The script prints slow_slack_ns,
fast_slack_ns (each the worse of setup and hold) and route_violations, and
keeps its work in build/flow/, or in $SIGNOFF_DIR/flow under signoff. div4
and the gated div4 get no clock tree (doc/failures.rst, entry 13).

The routed logic of run CI2 holds 1216 cells, taps included, in 8941 um2
on a die of 141.6 x 141.6 um. Its slack, the same in run CI3, is given in
the table below.

| slack (ns) | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|
| setup | 0.135 | 1.037 |
| hold | 0.175 | 0.093 |

In run F1 the tightest setup path at the slow corner was the ring's own
loop (0.156 ns), followed by the run synchronizer into the acknowledge
(0.160 ns) and into the clock gate's enable (0.168 ns), and the tightest
hold check at both corners was the removal of the reference-domain reset
at the state machine's registers (0.061 and 0.062 ns). The paths of run
CI2 were not read.

### 3.2 Model

model/clutank_vco_model.sv is a timed real-number model of the oscillator
and its divider for Icarus. The frequency follows the tank's equation,

    f = sqrt(1 / (L C) - (R / L)^2) / (2 pi),

with L and R the inductor's inductance and series loss and C the sum of
the fixed part, the 31 bank units, on or off by the band code, and the
varactor at the present tune. div4 toggles every second cycle of the
integrated phase, and stays low for the amplitude's start-up time after
en. While hold is high the tune relaxes to vdd/2 with the clamp's time
constant (CLAMP_NS).

The model reads a table file that the model bench writes at each corner
and mismatch seed from the extracted core (tcl/tables.tcl). The core,
with its bias and buffers, is driven by an ideal sine source across the
tank at 2.45 GHz, and the fundamental of the drive current gives its
conductance and capacitance. An ideal transconductor into 1 pF, with a
DC gain of 1000 and its output clamped near the rails, stands in for the
common-mode amplifier and holds the centre tap on cm_ref within 15 ns,
where the amplifier itself settles over about 150 ns from its rail. The
amplitude of band 0 and of band 31 is where the core's conductance
cancels the inductor's loss. Each end band is then driven at that
amplitude, and each unit's capacitor currents give its on and off
capacitance. The swing shifts the PMOS gates' bias with a time constant
of 100 to 190 ns, so the settled conductance and capacitance are
extrapolated from three windows at 60, 120 and 180 ns. The settled
conductance moves the balance to the swing that the oscillator settles
to, and the capacitance follows the probes' slope to it. The varactor pair
is driven alone at each end's swing and common mode for its capacitance
against tune. The model takes the fixed part and the varactor between
their two ends by the band code, because the swing grows from band 0 to
band 31 (doc/failures.rst, entry 17).

The model bench (tcl/model_bench.tcl) then runs clutank_cal on the model
for every target from 2.30 to 2.60 GHz in 5 MHz steps, and traces the 32
tuning curves. The agreement bench (tcl/agreement.tcl) makes tables
without mismatch and compares the model with a transient of the
oscillator at a tune of 0.9 V in bands 0, 15, 16 and 31.

## 4 Core

The core, clutank_core, is the drawn leaf of the IP. Its ports are listed
below.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | core supply and the one substrate ground |
| bias_p | input | gate of the PMOS tail, from clutank_bias |
| vbp | input | bias of the PMOS pair's gates, held at vss while en is low |
| cm_gate | input | gate of the common-mode device under the NMOS sources, from the common-mode amplifier |
| tune | input | varactor source, drain and n-well |
| band0 to band4 | input | bank code |
| tank_p, tank_n | inout | tank nodes, on met5 for the inductor |

The main device sizes are given in the table below. The reasons sit beside
each device in spice/.

| device | size |
|---|---|
| PMOS tail | pfet_01v8_lvt, 3000 um / 0.5 um, 1:21 to the reference diode |
| PMOS pair | pfet_01v8_lvt, 200 um / 0.35 um each |
| coupling capacitors | 2 x cap_mim_m3_1 30 x 30 um a side, 3.65 pF |
| gate resistors | res_high_po_0p35, 6.5 kohm a side, 28 ns with the coupling capacitors |
| NMOS pair | nfet_01v8, 40 um / 0.3 um each |
| source resistor | 2 x res_high_po_2p85 in parallel, 356 ohm |
| common-mode device | nfet_01v8, 60 um / 0.5 um, beside the source resistor |
| varactors | pfet_01v8, 20 um / 2 um a side |
| fixed capacitance | inverted nfet_01v8, 160 um / 1 um a side, the tank's trim |
| bank unit | 2 x cap_mim_m3_1 5 x 5 um, nfet_01v8 switch 12 um / 0.15 um |

The common-mode loop senses the tank at the inductor's centre tap (ct),
which loads the tank with nothing. clutank_cm_amp, a single-stage
amplifier with a 480 um / 1.5 um NMOS input pair and 30 pF at its output,
compares ct with cm_ref and drives cm_gate. clutank_reference makes cm_ref
from a current-mode bandgap of 1 : 22 vertical PNPs with the weights
0.43 Vbe and 9 dVbe, set by ratios of one res_high_po unit, with a
degenerated mirror and a standard-threshold input pair for its offset,
and a follower drives its filter of 3.2 Mohm and 10.9 pF. While en is low
the amplifier is off and a diode leg parks cm_gate at a preset.
clutank_bias feeds the gates of its nfet sinks, the tail gate's, the
replica leg's and the amplifier's tail, from a copy of its beta
multiplier's diode through clutank_bias_filter, 2.9 Mohm and 5.3 pF, so
that the multiplier's flicker noise stays out of the tail, the PMOS gates
and the common mode. The reference, the amplifier and the bias are
schematic blocks with estimated wire loads. doc/datasheet.rst gives the
loop's figures.

layout/clutank_core.tcl draws the core from the kit's device generators in
one Magic script, and `make layout` writes build/layout/clutank_core.gds.
Both pairs are one row each in the order ABBABAAB with a dummy finger at
each end, and the tail's three rows carry end dummies. The common-mode
device sits on the tank's axis under the NMOS pair, between the two source
resistors, and its gate is labelled cm_gate on met4. The coupling
capacitors, gate resistors and varactors are mirrored about the axis
between tank_p and tank_n. The bank is a 4 x 8 array of 31 units and one
dummy in which each bit's units are point-symmetric about the array's
centre. The core measures 178.8 x 203.2 um.

![drawn core](doc/clutank_core.png)

The picture is written by doc/clutank_layout_png.py from the GDS.

## 5 Set-up

The flow needs these tools on the path.

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the d_cosim code model and the Verilator shim's sources that come with it | every bench |
| Icarus Verilog 13 | the calibration logic's testbenches and the model |
| Verilator 5 and g++ | the calibration logic inside ngspice, for the system bench (`make build`) |
| tclsh 8.6 with tcllib | measurement scripts and their tests |
| SKY130 PDK (sky130A) in $PDK_ROOT | device models, the kit's flip-flop netlist and Magic's device generators |
| Magic 8.3 and Netgen | the core's layout, its extraction and LVS, run by `make layout` and signoff |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys, OpenROAD, OpenSTA and KLayout | the calibration logic's flow, run by `make flow` |
| KLayout's Python module ($PYTHON_EXE) | the picture of the drawn core, outside CI |
| gnuplot | the datasheet's plots, outside CI |

Two commands do all the set-up and checking.

| command | what it does |
|---|---|
| `make` | builds the logic and runs the whole oscillator with the band search for 2.45 GHz at typical, printing the band found and its frequency |
| `make test` | draws and extracts the core, runs the tcltest cases and the logic testbench, then `signoff run` on the oscillator's configuration with 12 jobs and, beside it at low priority, on the core's |

CI runs `.ci/run`, which installs its Debian packages, builds from source,
calls `make test` and prints signoff/pending. Two targets run outside CI:
`make varactor` sweeps the varactor's C-V bench over common mode and swing
at the four corners, and `make crossings` runs the short benches at the
crossings of the ranges (crossings/clutank_crossings.toml). `make flow`
routes the calibration logic and prints its slack (section 3.1).
`make model-tables` runs the model bench at typical and fast_cold without
mismatch and copies its tables to tests/cases/model/ for the logic
testbench. `make plots` draws the datasheet's plots from the runs of
`make test` and `make model-tables` (SPEC_RUNS and MODEL_RUN name the
folders, PLOT_RUN and MODEL_PLOT_RUN the runs printed on them).

## 6 Contents

The repository holds these folders.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; clutank_bank.spice is generated by gen_bank.tcl |
| rtl/ | clutank_cal, clutank_counter, the clock gate and the clock buffer in SystemVerilog |
| flow/ | the logic's flow script, its ORFS settings and hooks, the SDC, the kit-cell views of the clock gate and buffer, and the per-corner timing script |
| benches/ | one ngspice deck a bench, the fixture around clutank_vco and the d_cosim wrapper |
| tcl/ | measurement procedures, the post scripts of the benches and the finger merge of the extraction |
| layout/ | the Magic script that draws clutank_core |
| model/ | the real-number model of the oscillator and divider, and the testbench that runs the band search on it over the target range |
| tests/ | tcltest cases, the logic and reset testbenches and the command that runs them, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations of the oscillator and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, outside CI |
| doc/ | the datasheet, design review and design failures, the plots with their scripts in doc/plots/, and the picture of the core |

The inductor (spice/clutank_inductor.spice) is the one ideal element of the
IP. Magic extracts no inductance, so it stays a lumped model of 2.5 nH with
3.2 ohm of series loss (Q = 12 at 2.45 GHz) and its winding and substrate
capacitance, outside the drawn core. Every other block is made of the kit's
devices.
