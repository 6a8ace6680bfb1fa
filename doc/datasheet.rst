Clutank datasheet
=================

2.30 to 2.60 GHz LC VCO with power-up band search, SKY130

1 Description
-------------

Clutank is an LC voltage-controlled oscillator for the fractional-N
synthesizer of a short-range transceiver. It covers 2.30 to 2.60 GHz from
1.62 to 1.98 V over -40 to 85 C. A complementary cross-coupled core drives
a tank of a 2.5 nH differential inductor, a 5-bit binary bank of
cap_mim_m3_1 units and a pair of pfet_01v8 varactors. The PMOS pair's gates
are AC-coupled to the tank and biased from a replica leg, so the tank common
mode is set at the NMOS pair's joined sources. A common-mode loop holds it
on cm_ref, which a PNP bandgap sets from 0.93 V at -40 C to 1.12 V at 85 C,
where the varactors' gain is flattest at each temperature.

At every power-up the calibration logic, clutank_cal, asks the synthesizer
to hold the tune at vdd/2, counts divided oscillator edges against the
40 MHz reference, and binary-searches the bank for the band that holds the
channel. The synthesizer then locks with the tune inside 0.5 to 1.3 V and a
tuning gain that varies by at most 3:1 across that range.

The IP contains the blocks below.

::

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

The core (clutank_core) is drawn and extracted. The bias, reference,
common-mode amplifier, buffers, divider and inductor are SPICE subcircuits
of the kit's devices with estimated wire loads, except the
inductor, which is a lumped model of 2.5 nH with 3.2 ohm of series loss
(Q = 12 at 2.45 GHz) and its winding and substrate capacitance.

2 Ports
-------

The oscillator's top level, clutank_vco, has the ports below.

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
vdd, vss      supply     1.62 to 1.98 V
en            input      enables the bias, the loop and the core, low turns the tail off
hold          input      from clutank_cal, high shorts cm_ref's filter resistor
tune          input      varactor control from the loop filter, 0.5 to 1.3 V in lock
band0..band4  input      bank code from clutank_cal, band 0 the lowest frequency
out_p, out_n  output     buffered tank, rail to rail, to the synthesizer's prescaler
div4          output     out_n divided by 4, the counter's clock
============  =========  ==========================================================

The calibration logic, clutank_cal, has the ports below.

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
clk_ref       input      40 MHz reference
rst_n         input      asynchronous reset, active low
start         input      a rising edge begins a search, and low aborts it
target[16:0]  input      divide ratio N.F of the channel, 7 integer and 10 fraction bits
div4          input      from clutank_vco
band[4:0]     output     bank code
hold          output     asks the synthesizer to clamp the tune at vdd/2, and goes to clutank_vco
busy          output     a search is running
done          output     the search has ended
error         output     the search ended on a timeout, with band at 16
============  =========  ==========================================================

3 Operating conditions
----------------------

The IP meets section 4 under the conditions below.

===============================  =====  =======  =====  =====
Parameter                        Min    Typical  Max    Unit
===============================  =====  =======  =====  =====
Supply, vdd                      1.62   1.80     1.98   V
Temperature                      -40    27       85     C
Tune in lock                     0.5             1.3    V
Reference, clk_ref                      40              MHz
Target N.F                       57.5            65.0
Clamp time constant while hold                   100    ns
===============================  =====  =======  =====  =====

The tune must be within 20 mV of vdd/2 when the first count begins, 400 ns
after start, which sets the clamp's limit from a discharged loop filter.
Each of out_p and out_n drives one prescaler input, and div4 drives one
flip-flop clock (sky130_fd_sc_hd__dfxtp_1).

The characteristics are given at the four corners below. Each corner sets
the transistors, the kit's resistors and capacitors, the supply and the
temperature together.

==========  ===========  ==========  =========  =====
Corner      Transistors  R and C     vdd (V)    T (C)
==========  ===========  ==========  =========  =====
typical     tt           nominal     1.80       27
slow_hot    ss           high        1.62       85
slow_cold   ss           high        1.62       -40
fast_cold   ff           low         1.98       -40
==========  ===========  ==========  =========  =====

4 Electrical characteristics
----------------------------

The table below gives each row of the specification at the four corners.
Every figure comes from a bench on the oscillator with the core extracted
from its layout and the bias, buffers, divider and inductor as schematic
(run CI2). A dash marks a corner at which the specification does not set
the row.

==================================  =====  =====  =======  ========  =========  =========  ======
Parameter                           Min    Max    typical  slow_hot  slow_cold  fast_cold  Unit
==================================  =====  =====  =======  ========  =========  =========  ======
Lowest frequency, band 0                   2.30   2.162    2.079     2.105      2.261      GHz
Highest frequency, band 31          2.60          2.677    2.634     2.718      2.739      GHz
Overlap of bands 15 and 16          30            71.0     68.0      75.5       73.3       %
Tuning-gain ratio, band 0                  3.0    1.37     2.09      2.39       1.35
Tuning-gain ratio, band 16                 3.0    1.45     2.15      1.31       1.42
Tuning-gain ratio, band 31                 3.0    1.63     2.56      1.46       1.54
Amplitude, weakest band             0.8           --       1.25      1.47       --         Vpp
Enable to 90% of amplitude                 300    --       72.6      133.8      --         ns
div4 ratio, band 31 at 1.3 V        3.999  4.001  --       4.000     --         --
Phase noise at 1 MHz, estimate             -100   -124.6   --        --         --         dBc/Hz
Supply power, band 31 at 1.3 V             18     6.69     --        --         --         mW
Tune margin, search for 2.45 GHz    0             25.7     26.8      26.5       11.3       MHz
Bias start-up current ratio         0.95          1.000    1.000     1.000      1.000
==================================  =====  =====  =======  ========  =========  =========  ======

The frequency limits apply within a tune of 0.5 to 1.3 V, and each
tuning-gain ratio is the largest over the smallest gain of the four 0.2 V
steps. The amplitude is differential, in the weaker of bands 0 and 31.
The tune margin is the least of f(1.3 V) less the target and the target
less f(0.5 V) in the band that clutank_cal finds, running in the same
simulation as the oscillator from enable. The phase noise also meets the
stretch goal of -110 dBc/Hz. It is Leeson's estimate with the loaded Q
(8.19) and the noise factor (4.20) of an open-loop copy of the core's
schematic blocks, and the amplitude (2.38 Vpp) and frequency (2.421 GHz)
of the oscillator with the extracted core. The bias start-up ratio is the
tail reference current after a slow and a fast supply ramp over its
operating point, on the bias block alone.

The benches also print the figures in the table below (run CI2, extracted
core). The ranges below and above vdd/2 are how far a band tunes from its
frequency at vdd/2 down to a tune of 0.5 V and up to 1.3 V.

======================================  =============  =============  =============  =============
Figure                                  typical        slow_hot       slow_cold      fast_cold
======================================  =============  =============  =============  =============
Band 0 at vdd/2 (GHz)                   2.183          2.092          2.118          2.291
Band 31 at vdd/2 (GHz)                  2.649          2.598          2.665          2.720
Band 0 below / above vdd/2 (MHz)        21.4 / 20.7    12.9 / 24.6    13.5 / 34.8    29.8 / 15.4
Band 31 below / above vdd/2 (MHz)       34.2 / 27.9    30.9 / 36.0    40.8 / 53.1    39.5 / 18.9
Band found for 2.45 GHz                 20             24             21             13
Tank common mode, band 31 / 0 (V)       --             0.99 / 1.08    0.92 / 0.99    --
Tail saturation margin (V)              --             -0.088         +0.010         --
Tail bias current (mA)                  2.33           1.82           1.88           2.87
Supply current (mA)                     3.72           --             --             --
Bank LSB / unit sigma (fF)              21.90 / 0.102  25.55 / 0.106  25.62 / 0.107  18.58 / 0.097
======================================  =============  =============  =============  =============

The tail sits below its saturation voltage at the tank's peak at
slow_hot, because the amplitude is limited by the supply rather than by
the current. Every row holds there. The bank's LSB is the mean of its 8
mismatch samples, and the unit's sigma the largest of them, estimated
from the five bit weights of each sample (bank_cap bench on the drawn
core). The bank's worst code step is 0.052 LSB from its mean step, at
fast_cold.

The tuning gain of each 0.2 V step in bands 0, 16 and 31 at typical is
plotted below (extracted core, run CI2).

.. image:: kvco.png
   :alt: Kvco against tune in bands 0, 16 and 31, typical

The differential swing after enable at both slow corners, in bands 0 and
31, is plotted below (extracted core, run CI2).

.. image:: startup.png
   :alt: start-up envelope at slow_hot and slow_cold

5 Calibration
-------------

5.1 Band search
~~~~~~~~~~~~~~~

The synthesizer raises en and start together. clutank_cal asserts hold at
once and waits for the amplitude, which also gives the clamp 400 ns to
bring the tune within 20 mV of vdd/2. It then decides the five bank bits
from the MSB down, one trial each. A count above N.F x 12 clears the bit.
A sixth trial counts the neighbour on the target's side, and the nearer of
the two codes is kept. done then rises and hold falls. One count is
4 x 40 MHz / 48 = 3.33 MHz of oscillator frequency.

The schedule in reference cycles is given in the table below.

=========================================  ======  ========
Step                                       Cycles  Time
=========================================  ======  ========
Amplitude wait, from start to first trial  16      400 ns
Settling after a band change               2       50 ns
Count window                               48      1.2 us
Count crossing into the reference domain   4       100 ns
One trial                                  54      1.35 us
Start to done, six trials                  340     8.5 us
=========================================  ======  ========

done follows start by 340 to 341 reference cycles, as start falls
anywhere in a reference cycle. It rose 8.525 us after start at every
corner in the system bench, and at most 8.509 us after it on the model
(run CI2). The search ends at once with done and error, and band returns
to 16, if no div4 edge arrives within 8 cycles of a window's start, or if the
count's acknowledge does not return within 8 cycles of the window's end. A
falling start aborts the search and clears both clock domains, and every
rising edge begins a fresh search.

5.2 Search on the model
~~~~~~~~~~~~~~~~~~~~~~~

The model, model/clutank_vco_model.sv, computes the frequency from the
tank's equation with the inductor's L and series loss, the bank code and
tables made from the extracted core at each corner and mismatch seed. It
times div4 edges from an integrated phase, charges the tune through a
clamp with its own time constant, and holds div4 low for the amplitude's
start-up. The tables give each of the 31 bank units' on and off
capacitance with the seed's mismatch, and the fixed part, the amplitude
and the varactor's capacitance against tune at band 0 and at band 31, each
under its own swing. The model takes the last three between their two
ends by the band code.

At every corner and each of 8 mismatch seeds, clutank_cal searched for
every target from 2.30 to 2.60 GHz in 5 MHz steps on the model. The table
below gives the worst seed at each corner (model with tables from the
extracted core, run CI2). The half windows are the smallest range of any
band below and above vdd/2, in steps between adjacent bands at vdd/2. The
margin is the least, over every band and both sides, of that range less
half a step and one count.

======================================  ======  =======  ========  =========  =========
Figure                                  Limit   typical  slow_hot  slow_cold  fast_cold
======================================  ======  =======  ========  =========  =========
Smallest overlap of adjacent bands (%)  >= 30   71.1     68.5      70.7       74.0
Longest start to done (us)              <= 10   8.51     8.51      8.51       8.51
Lowest tune needed (V)                  >= 0.5  0.778    0.691     0.674      0.826
Highest tune needed (V)                 <= 1.3  1.008    0.944     0.919      1.094
Tune off vdd/2 at first count (mV)      <= 20   0.30     0.27      0.27       0.33
Half window below vdd/2 (steps)                 1.82     1.20      0.94       2.39
Half window above vdd/2 (steps)                 1.49     1.65      2.02       1.26
Margin of the half windows (MHz)                12.8     5.0       2.3        8.1
Amplitude, band 0 / band 31 (Vpp)               1.97 /   1.05 /    1.31 /     2.51 /
                                                2.59     1.85      2.13       3.02
Unit on / off capacitance (fF)                  28.0 /   32.1 /    32.2 /     24.3 /
                                                6.11     6.55      6.53       5.67
======================================  ======  =======  ========  =========  =========

The 32 tuning curves at typical without mismatch are plotted below (model
on tables from the extracted core, run M3). Adjacent bands overlap by at
least 71% of the smaller band's range, and every band lies above the one
below it.

.. image:: tuning_curves.png
   :alt: tuning curves of the 32 bands, typical

The agreement bench runs the oscillator with the extracted core at a tune
of 0.9 V in bands 0, 15, 16 and 31, and the model from tables that it
makes in the same run without mismatch. The table below gives the largest
difference of the four bands (run CI2).

=========================  =======  ========  =========  =========
Model less core (%)        typical  slow_hot  slow_cold  fast_cold
=========================  =======  ========  =========  =========
Band 0                     +0.03    -0.18     -0.06      +0.11
Band 15                    +0.09    +0.05     -0.02      +0.08
Band 16                    +0.08    -0.00     -0.08      +0.09
Band 31                    +0.14    -0.02     -0.01      +0.12
Largest, limit 0.5         0.14     0.18      0.08       0.12
=========================  =======  ========  =========  =========

5.3 Logic
~~~~~~~~~

The logic testbench runs clutank_cal around the model with the typical
and fast_cold tables. Its 45 cases cover the targets of the whole range in
10 MHz steps, targets beyond both band ends, a reset in mid-search, a
search aborted at 1 us and restarted, div4 stuck low, the count in band 31
at fast_cold and a clamp of 100 and 300 ns. None failed (run CI2). The
reset test in Icarus found no unknown output after reset in its four
scenarios.

The calibration logic was placed and routed with the stock
OpenROAD-flow-scripts on sky130hd, with a 5% derate on cells and nets. Its
timing after routing is given in the table below (routed logic, run CI2).

===========  ============  ============
Slack (ns)   ss_n40C_1v60  ff_n40C_1v95
===========  ============  ============
Setup        0.135         1.037
Hold         0.175         0.093
===========  ============  ============

The routed logic holds 1216 cells, taps included, in 8941 um2, and
detailed routing left no violation.

6 Layout
--------

The core, clutank_core, is the drawn leaf of the IP. It measures 178.8 x
203.2 um, and layout/clutank_core.tcl draws it in Magic from the PDK's
device generators. The tank nodes leave on met5 for the inductor, which is
placed outside the core.

The matching that the core needs is given in the table below.

==================  ==============================================================
Group               Arrangement
==================  ==============================================================
NMOS pair           one row in the order ABBABAAB with a dummy finger at each end
PMOS pair           one row in the order ABBABAAB with a dummy finger at each end
PMOS tail           three rows, each with end dummies
Coupling caps       mirrored about the axis between tank_p and tank_n
Gate resistors      mirrored about the same axis
Varactors           mirrored about the same axis
Bank                4 x 8 array of 31 units and one dummy, each bit point-symmetric
                    about the array's centre
==================  ==============================================================

The drawn core has no DRC error in Magic's rules or in the PDK's KLayout
rules, and its extracted netlist matches the schematic in Netgen (run CI2).
Magic writes every finger as a transistor, and tcl/merge_fingers.tcl joins
parallel fingers before simulation.

.. image:: clutank_core.png
   :alt: drawn core, tank nodes at the top

7 Verification
--------------

7.1 Sign-off
~~~~~~~~~~~~

Every row of section 4 and section 5 is judged by signoff, the project's
sign-off command, on signoff/clutank.toml and signoff/clutank_core.toml.
Only a last line of SIGNOFF PASS is signed off. Every bench that holds the
core simulates its extracted netlist, with the bias, buffers, divider and
inductor as schematic, at the four corners of section 3 unless the row
names fewer.
The model rows and the bank's step error run 8 mismatch samples at each
corner with fixed seeds. CI runs all of it on a clean clone (run CI2,
55 minutes of wall time on 8 cores). The runs named in this datasheet are
listed in the README, section 1.2.

Each planted fault below is a patch that signoff applies to a copy of the
project, and the row beside it must fail on that copy.

==========================  =================================================  ==================
Fault                       Change                                             Row that fails
==========================  =================================================  ==================
divider_half_rate_clock     the divider's second stage clocked from its input  divider_top_band
fixed_cap_short_of_fingers  the tank's fixed capacitors at half their fingers  model_tune_low
cal_neighbour_wrong_side    the neighbour counted on the far side              logic_bench
prescaler_counts_in_binary  a binary prescaler, an xor2 in its loop            flow_slack_slow
bank_dummy_switched_on      the bank's dummy unit switched on                  LVS of the core
==========================  =================================================  ==================

7.2 Not run or not met
~~~~~~~~~~~~~~~~~~~~~~

The items below are open, and each is listed in signoff/pending.

- The tail's saturation margin while oscillating is -0.088 V at slow_hot
  and +0.010 V at slow_cold, below the plan's 50 mV, because the
  amplitude is limited by the supply (doc/failures.rst, entry 10). Every
  row holds.
- At fast transistors, 85 C and 1.62 V, outside the four corners, the
  tuning-gain ratio reaches 4.91 in band 0 and 9.28 in band 31, because
  the tank common mode sits below the varactor's window (run C1,
  doc/failures.rst, entry 11). The crossings of the ranges are run by
  make crossings outside CI.
- The system bench takes 2030 CPU seconds at fast_cold, above its
  ceiling of 20 minutes of one core.
- The phase noise is an estimate by Leeson's formula. ngspice has no
  periodic noise analysis, and the loaded Q and noise factor come from an
  open-loop copy of the core's schematic blocks, because the drawn core
  cannot be opened.

The following were not run. The inductor is a lumped model of 2.5 nH with
3.2 ohm of series loss and its capacitance, and no inductor has been drawn
or extracted. The routed calibration logic was not compared with its
netlist by LVS, because the flow's make lvs fails as installed, and it was
not simulated with its routed delays. The agreement of the model with the
core was checked without mismatch. The amplitude loop, which would trim
the tail current after the band is found, is not part of this revision.
