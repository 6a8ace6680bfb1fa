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
en            input      enables the bias, the loop and the core, low turns the tail off; the output buffers have no enable and still draw supply current while en is low. en may fall and rise again at any time: after 300 ns low, the tail reference current is at 1.000 of its operating point 2 us after en rises, at the four corners (bias_cycle bench, bias block alone, schematic, run E5)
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

The tune must be within 20 mV of vdd/2 when the first count begins,
400 ns after hold rises, which sets the clamp's limit from a discharged
loop filter.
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
from its layout and the bias, reference, common-mode amplifier, buffers,
divider and inductor as schematic (run CI13; the enable row, run CI14). A dash marks a corner at
which the specification does not set the row, or at which the bench
runs only for a row of the project's own.

==================================  =====  =====  =======  ========  =========  =========  ======
Parameter                           Min    Max    typical  slow_hot  slow_cold  fast_cold  Unit
==================================  =====  =====  =======  ========  =========  =========  ======
Lowest frequency, band 0                   2.30   2.160    2.070     2.124      2.278      GHz
Highest frequency, band 31          2.60          2.668    2.615     2.727      2.767      GHz
Overlap of bands 15 and 16          30            73.1     74.1      72.1       70.7       %
Tuning-gain ratio, band 0                  3.0    1.34     2.10      1.43       1.61
Tuning-gain ratio, band 16                 3.0    1.34     1.81      1.31       1.84
Tuning-gain ratio, band 31                 3.0    1.39     1.59      1.29       2.18
Amplitude, weakest band             0.8           2.04     1.16      1.65       2.76       Vpp
Enable to 90% of amplitude                 300    53.0     89.1      235.9      34.9       ns
div4 ratio, band 31 at 1.3 V        3.999  4.001  --       4.000     --         --
Phase noise at 1 MHz, every path           -100   -104.4   --        --         --         dBc/Hz
Supply power, band 31 at 1.3 V             18     8.44     --        --         --         mW
Tune margin, search for 2.45 GHz    0             22.3     25.7      26.7       16.0       MHz
Bias start-up current ratio         0.95          1.000    1.000     1.000      1.000
==================================  =====  =====  =======  ========  =========  =========  ======

The frequency limits apply within a tune of 0.5 to 1.3 V, and each
tuning-gain ratio is the largest over the smallest gain of the four 0.2 V
steps. The amplitude is differential, in the weaker of bands 0 and 31.
The tune margin is the least of f(1.3 V) less the target and the target
less f(0.5 V) in the band that clutank_cal finds, running in the same
simulation as the oscillator from enable. The amplitude and settling rows
are set at the slow corners only, and the startup bench runs at the other
two for the common-mode rows. At fast process, 85 C and 1.62 V band 0
reaches 2.184 GHz and band 31 2.632 GHz, with gain ratios of 2.11, 1.92
and 1.76 in bands 0, 16 and 31 (run CI13). The phase noise counts the tank's Leeson
term and every path by which device noise reaches the frequency in lock,
in band 20, the band that holds 2.45 GHz (section 4.2, run CI13); it
meets -100 dBc/Hz. The frequencies are read at steps of 14 ps with the
trapezoidal rule's shortfall put back, which puts them within 0.5 MHz
of readings at 5 ps (README, section 1). The bias start-up ratio is the
tail reference current after a slow and a fast supply ramp over its
operating point, on the bias block alone.

The benches also print the figures in the table below (run CI13,
extracted core; the bank's figures from runs CI2 and CI3). The ranges
below and above vdd/2 are how far a band tunes from its frequency at
vdd/2 down to a tune of 0.5 V and up to 1.3 V.

======================================  =============  =============  =============  =============
Figure                                  typical        slow_hot       slow_cold      fast_cold
======================================  =============  =============  =============  =============
Band 0 at vdd/2 (GHz)                   2.183          2.087          2.142          2.307
Band 31 at vdd/2 (GHz)                  2.638          2.568          2.680          2.752
Band 0 below / above vdd/2 (MHz)        23.1 / 21.4    17.4 / 28.3    18.7 / 31.2    29.0 / 13.6
Band 31 below / above vdd/2 (MHz)       35.1 / 30.6    30.2 / 46.9    29.9 / 46.4    39.3 / 15.2
Band found for 2.45 GHz                 20             25             20             12
Tank common mode (V)                    1.036          1.104          0.924          0.932
Tail saturation margin (V)              -0.041         -0.103         +0.014         +0.085
Core current (mA)                       2.30           1.75           1.85           2.71
Supply current (mA)                     4.69           --             --             --
Bank LSB / unit sigma (fF)              21.90 / 0.102  25.55 / 0.106  25.62 / 0.107  18.58 / 0.097
======================================  =============  =============  =============  =============

The tail sits below its saturation voltage at the tank's peak at
slow_hot, because the amplitude is limited by the supply rather than by
the current. Every row holds there. The bank's LSB is the mean of its 8
mismatch samples, and the unit's sigma the largest of them, estimated
from the five bit weights of each sample (bank_cap bench on the drawn
core, run CI2, whose bank is unchanged). The bank's worst code step is
0.052 LSB from its mean step, at fast_cold (run CI3).

The tuning gain of each 0.2 V step in bands 0, 16 and 31 at typical is
plotted below (extracted core, run CI2, before the common-mode loop).

.. image:: kvco.png
   :alt: Kvco against tune in bands 0, 16 and 31, typical

The differential swing after enable at both slow corners, in bands 0 and
31, is plotted below (extracted core, run CI2, before the common-mode loop).

.. image:: startup.png
   :alt: start-up envelope at slow_hot and slow_cold

4.1 Common-mode loop
~~~~~~~~~~~~~~~~~~~~

The tank common mode is sensed at the inductor's centre tap, which loads
the tank with nothing, and compared with cm_ref by clutank_cm_amp, a
single-stage amplifier with an NMOS input pair and 30 pF at its output.
Its output, cm_gate, drives an nfet_01v8 of 60 um / 0.5 um between the
NMOS pair's joined sources and vss, beside 356 ohm of res_high_po. Raising
cm_gate lowers the source voltage and with it the common mode, and the
resistor keeps the core biased at any amplifier output. While en is low,
the amplifier is off and a diode leg parks cm_gate at a preset.

cm_ref comes from clutank_reference, a current-mode bandgap of 1 : 22
vertical PNPs whose output is 0.43 Vbe plus 9 dVbe, set by ratios of one
res_high_po unit. The gain of 9 also multiplies the amplifier's offset
and the mirror's error, so the mirror is degenerated by about 0.2 V of
poly and the amplifier's pair is a standard-threshold nfet of 192 um2.
A follower drives a filter of 3.2 Mohm and 10.9 pF (4.6 kHz), whose
resistor a switch shorts while hold is high, so cm_ref follows the
reference from enable through the search and is filtered in lock.

The figures of the loop are given in the table below. The reference
figures come from its own benches on the schematic (run R8), the
amplifier's from its bench (run CI3), and the loop figures from the
oscillator with the extracted core (run CI13; the enable row, run CI14). cm_ref's sigma is taken over 30 fixed
mismatch seeds, and its settling is from en rising at a steady supply
with hold high to within 1% of its final value.

======================================  =============  =============  =============  =============
Figure                                  typical        slow_hot       slow_cold      fast_cold
======================================  =============  =============  =============  =============
cm_ref (V)                              1.036          1.103          0.923          0.931
cm_ref from its line, 1.62 to 1.98 V    9.2            20.0           6.7            8.4
(mV)
cm_ref sigma over mismatch (mV)         7.12           5.83           6.92           6.95
cm_ref settling after en (ns)           177            198            181            164
cm_ref noise at 1 MHz (nV/rtHz)         1.38           1.21           1.05           1.46
cm_ref step when hold falls (mV)        0.07           0.23           0.15           0.26
Reference supply current (uA)           501            454            401            541
Amplifier input noise at 1 MHz          8.7            9.8            7.9            7.6
(nV/rtHz)
Amplifier supply current (uA)           311            331            259            273
Common mode from cm_ref in lock (mV)    0.9            7.2            1.5            1.5
Overshoot on a cm_ref step (%)          3.6            3.6            3.6            2.7
Settling of a step to 10% (ns)          63             101            77             107
Enable to within 10 mV of cm_ref (ns),  241            318            297            193
with hold high from enable
df/dCM, band 0 / 31 (MHz/V)             -145 / -278    -71 / -184     -261 / -599    -318 / -542
======================================  =============  =============  =============  =============

The line is 1.03 V at 27 C rising 1.6 mV/K. The steps are a 35 to 46 mV
step of the filtered cm_ref and a 100 uA step of the current drawn from
the joined sources, in bands 0 and 31 with the core oscillating, and the
settling time is the longer of the two. At fast process, 85 C and 1.62 V
the overshoot is 5.8% and the settling 72 ns (run L2). cm_gate's preset
lies 42 to 115 mV from the gate voltage that the loop settles to (run
CI13), which
moves with the band (section 7.2).

4.2 Phase noise and sensitivities
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase noise is taken in band 20 at a tune of vdd/2, the band that
holds 2.45 GHz at typical, with en high and hold low as in lock. It is
the frequency noise that .noise device noise makes at 1 MHz by every path
that reaches the frequency, and the tank's own term:

- the tank: Leeson's formula from the noise current through a 0 V source
  that shorts the tank differentially, with the loaded Q and noise factor
  from the tank's capacitance and the core's net conductance under a
  large-signal drive at the oscillation's own frequency and amplitude;
- the common mode: each device's part of the centre tap's noise, times
  df/dCM read in lock from a cm_ref step;
- the tail: each device's part of the tail gate's noise, the tail's own
  channel noise referred to its gate included, times the frequency's
  change per volt of tail gate, from a current step into bias_p in lock;
- the PMOS gates: each device's part of the mean of the pair's gate
  voltages, times the frequency's change per volt, from a current step
  into vbp in lock.

The device noise is read at the operating point with the tank still, and
the frequency changes from the oscillator running in lock, each over the
last 100 ns of the 250 ns after its step. .noise gives each device's part
on a path as a density without its sign, so a device's parts on the
three paths add in amplitude, as if in phase, which bounds them from
above; the devices add in power, and a frequency noise S_f in Hz^2/Hz is
a phase noise of S_f / (2 x (1 MHz)^2). The table
gives the figures at typical from run CI13, with the stepped runs at
20 ps, and at the other three corners from run CI12, whose noise bench
ran band 20 at every corner with the stepped runs at 10 ps; CI now runs
band 20 at typical only, where its rows are set (extracted core).

======================================  ========  ========  =========  =========
Figure, band 20 at vdd/2                typical   slow_hot  slow_cold  fast_cold
======================================  ========  ========  =========  =========
Phase noise at 1 MHz (dBc/Hz),          -104.4    -104.6    -105.0     -103.2
limit -100 at typical
Tank term, Leeson (dBc/Hz)              -124.4    -120.3    -124.7     -126.9
Common-mode path (dBc/Hz)               -112.6    -113.5    -110.5     -108.9
Tail path (dBc/Hz)                      -118.8    -128.2    -119.8     -113.1
PMOS gate path (dBc/Hz)                 -110.6    -108.8    -114.7     -116.1
Centre tap noise (nV/rtHz)              13.0      14.0      10.0       12.0
Tail gate noise with the tail's         6.9       7.6       4.5        5.1
channel (nV/rtHz)
PMOS gates' noise (nV/rtHz)             16.7      17.9      11.8       13.5
df/dCM in lock (MHz/V)                  -256      -213      -422       -424
df/d tail gate in lock (MHz/V)          238       -72       323        610
df/d gate bias in lock (MHz/V)          249       286       221        165
Loaded Q                                12.0      11.3      13.3       12.8
Noise factor                            6.00      5.19      6.42       7.03
======================================  ========  ========  =========  =========

The phase noise row is set at typical only, where it is met. The beta
multiplier's flicker noise set all three bias paths before
(doc/failures.rst, entry 29). clutank_bias now feeds the gates of its nfet
sinks, the tail gate's, the replica leg's and the loop amplifier's tail,
from a copy of the multiplier's diode through clutank_bias_filter, 2.9
Mohm and 5.3 pF with a corner near 10 kHz. The filter's resistor is
shorted while en is low, for 159 to 322 ns after en rises and while hold
is high, so the sinks follow the multiplier through start-up and the
search.

A 1 uA sine at 1 MHz into the beta multiplier's diode, with the
oscillator running in lock, checks the paths (`make noise-check`, outside
CI). On an earlier build of the filter it moved the frequency 1.22 times
as far as the paths predict from the tap's, the tail gate's and the
gates' movements (run B13), so the paths may read the bias's part about
1.8 dB low. It was not run on the committed circuit.

The noise_cm bench runs band 16 at mid-rail at the four corners. At the
operating point, with hold low and the tank still, it takes the
centre tap's noise at 1 MHz and the tap's gain from cm_ref. The core then
runs 500 ns, and cm_ref, the supply and the tail current are stepped in
turn and held 250 ns each: about 40 mV on the filtered cm_ref, 30 mV on
the supply and 200 uA into the tail's drain. df/dCM is the frequency's
change over the common mode's; df/dvdd is the whole frequency change over
the supply step; df/dA is the tail step's frequency change, less what its
common-mode change explains, over the change of the differential
peak-to-peak swing. The common mode's phase noise at 1 MHz is that of a
frequency modulation by df/dCM times the tap's noise,
(df/dCM x noise)^2 / (2 x (1 MHz)^2), a row of the project's own with a
limit of -130 dBc/Hz. The table gives the figures at the four corners
(extracted core, run CI13, the steps at 20 ps).

======================================  ========  ========  =========  =========
Figure, band 16 at mid-rail             typical   slow_hot  slow_cold  fast_cold
======================================  ========  ========  =========  =========
Centre tap noise at 1 MHz (nV/rtHz)     13.0      14.0      10.0       12.0
Gain from cm_ref to the tap at rest     1.00      1.01      0.12       0.36
df/dCM (MHz/V)                          -233      -193      -382       -399
Phase noise from the common mode        -113.4    -114.4    -111.4     -109.4
at 1 MHz (dBc/Hz), limit -130
df/dvdd (MHz/V)                         28.1      20.1      81.6       88.4
df/dA (MHz per V of swing, p-p)         -45.5     -25.0     -26.7      -34.6
Swing moved by the tail step (mV)       57        39        93         93
======================================  ========  ========  =========  =========

The frequency had not settled inside the windows: between the two halves
of a window's last 100 ns it still moved by 0.5 to 1.0 MHz after the
cm_ref step, 0.2 to 0.6 MHz after the supply step and under 0.2 MHz after
the tail step, at every corner (the records of run CI7). df/dCM and df/dA
are therefore good to about 10%, and df/dvdd to about 20 MHz/V.

5 Calibration
-------------

5.1 Band search
~~~~~~~~~~~~~~~

The synthesizer raises en and start together. clutank_cal raises hold on
the third reference edge after start, 50 to 75 ns after it, and waits 16
cycles for the amplitude, which also gives the clamp 400 ns from hold to
bring the tune within 20 mV of vdd/2. It then decides the five bank bits
from the MSB down, one trial each. Bits 4, 3 and 2 count over 24 cycles,
and a count above N.F x 6 clears the bit; bits 1 and 0 count over 48, and a
count above N.F x 12 clears it. A sixth trial counts the neighbour on the
target's side over 48 cycles, and the nearer of the two codes is kept. done
then rises and hold falls. The band holds the target inside a tune of 0.5
to 1.3 V only near the temperature at which it was found, and it is held
until the next start. The synthesizer must start a new search after the
die temperature has moved. One count is 4 x 40 MHz / 48 = 3.33 MHz of
oscillator frequency in the full window and 6.67 MHz in the short one. A
wrong decision at a short window leaves the search on that trial code or
its neighbour, which the full windows then resolve, so the nearest-band
error stays at half a step plus 3.33 MHz.

The schedule in reference cycles is given in the table below.

=========================================  ======  ========
Step                                       Cycles  Time
=========================================  ======  ========
Amplitude wait, from hold to first count   16      400 ns
Settling after a band change               2       50 ns
Count window, bits 4, 3 and 2               24      600 ns
Count window, bits 1 and 0 and neighbour   48      1.2 us
Count crossing into the reference domain   4       100 ns
One trial, bits 4, 3 and 2                 30      750 ns
One trial, bits 1 and 0 and neighbour      54      1.35 us
Start to done, six trials                  268     6.7 us
=========================================  ======  ========

done follows start by 268 to 269 reference cycles, as start falls
anywhere in a reference cycle. It rose 6.725 us after start in the system
bench at the four corners (run CI13), and 6.709 us after it on
the model at typical (run M8). The search ends at once with done and error, and band returns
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
extracted core and the common-mode loop held by an ideal servo in the
drive), and the range over the seeds where a figure has no limit, from
run J6, with the table drives at 10 ps. The half windows
are the smallest range of any band below and above vdd/2, in steps
between adjacent bands at vdd/2. The margin is the least, over every
band and both sides, of that range less half a step and one count.

======================================  ======  =======  ========  =========  =========
Figure                                  Limit   typical  slow_hot  slow_cold  fast_cold
======================================  ======  =======  ========  =========  =========
Smallest overlap of adjacent bands (%)  >= 30   72.8     73.5      70.9       70.3
Longest start to done (us)              <= 10   6.71     6.71      6.71       6.71
Lowest tune needed (V)                  >= 0.5  0.785    0.697     0.692      0.807
Highest tune needed (V)                 <= 1.3  0.994    1.138     0.916      1.106
Tune off vdd/2 at first count (mV)      <= 20   0.30     0.27      0.27       0.33
Half window below vdd/2 (steps)                 1.88     1.38      1.27       2.28
Half window above vdd/2 (steps)                 1.67     2.25      2.05       0.95
Margin of the half windows (MHz)                13.0     7.3       7.6        4.9
Amplitude, band 0 (Vpp)                         1.90 to  1.06 to   1.42 to    2.58 to
                                                2.07     1.16      1.70       2.85
Amplitude, band 31 (Vpp)                        2.44 to  1.60 to   2.13 to    3.11 to
                                                2.57     1.68      2.31       3.32
Unit on / off capacitance (fF)                  28.0 /   32.1 /    32.1 /     24.2 /
                                                6.10     6.55      6.53       5.67
======================================  ======  =======  ========  =========  =========

The 32 tuning curves at typical without mismatch are plotted below (model
on tables from the extracted core, run M3). Adjacent bands overlap by at
least 71% of the smaller band's range, and every band lies above the one
below it.

.. image:: tuning_curves.png
   :alt: tuning curves of the 32 bands, typical

The agreement bench runs the oscillator with the extracted core at a tune
of 0.9 V in bands 0, 15, 16 and 31, and the model from tables that it
makes in the same run without mismatch. Both sides put back the
trapezoidal rule's shortfall: the core's frequency, read at 14 ps, with it
restored, and the tables take tan(x) / x out of each capacitance, which
moved the model against the core by about +0.02% at slow_hot (run J4).
The differences are these, from run CI13, whose tables ran at 14 ps; the
tables now run at 10 ps (doc/failures.rst, entry 36), and with the
tables and the core at 10 ps the difference at slow_hot was 0.441%
(run J4).

=========================  =======  ========  =========  =========
Model less core (%)        typical  slow_hot  slow_cold  fast_cold
=========================  =======  ========  =========  =========
Band 0                     +0.23    +0.44     -0.08      +0.08
Band 15                    +0.07    +0.06     -0.12      +0.17
Band 16                    +0.07    +0.06     -0.11      +0.17
Band 31                    +0.10    +0.08     +0.07      +0.26
Largest, limit 0.5         0.23     0.44      0.12       0.26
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
rules, and its extracted netlist matches the schematic in Netgen (run CI3).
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
corner with fixed seeds. CI runs all of it on a clean clone: run CI13
took 101 minutes of wall time on 8 cores (README, section 1.1). The runs
named in this datasheet are listed in the README, section 1.2.

Each planted fault below is a patch that signoff applies to a copy of the
project, and the row beside it must fail on that copy.

==========================  =================================================  ==================
Fault                       Change                                             Row that fails
==========================  =================================================  ==================
divider_half_rate_clock     the divider's second stage clocked from its input  divider_top_band
fixed_cap_short_of_fingers  the tank's fixed capacitors at half their fingers  model_tune_low_typical
cm_amp_inputs_swapped       the loop amplifier's inputs swapped                cm_loop_gain
cal_neighbour_wrong_side    the neighbour counted on the far side              logic_bench
prescaler_counts_in_binary  a binary prescaler, an xor2 in its loop            flow_slack_slow
bank_dummy_switched_on      the bank's dummy unit switched on                  LVS of the core
==========================  =================================================  ==================

7.2 Not run or not met
~~~~~~~~~~~~~~~~~~~~~~

The items below are open, and each is listed in signoff/pending.

- Doubled tune holds move band 0's gain ratio at slow_hot by 2.7%, down
  to 1.93, against the 2% that shows a settled reading (run D1).
- The common-mode amplifier's input noise at 1 MHz is 7.6 to 9.8 nV/rtHz
  against 4 (run P1, doc/failures.rst, entry 22).
- cm_gate's preset lies 115.5 mV from the gate voltage that the loop
  settles to at slow_hot, against 50 mV, because that voltage moves with
  the band (run L9, doc/failures.rst, entry 23). The start-up rows hold.
- The tail's saturation margin while oscillating is below the plan's
  50 mV at slow_hot, because the amplitude is limited by the supply
  (doc/failures.rst, entry 10). Every row holds.
- The crossing of slow transistors with low resistors and capacitors
  cannot be a row at an existing corner, because a row's `at` sets only
  temperature and supply. make crossings runs it outside CI, where band 0
  gives a gain ratio of 1.62 and reaches 2.163 GHz (run C2).
- The phase noise that df/dCM makes of the common mode's noise at 1 MHz in
  band 16 is -109.4 to -114.4 dBc/Hz over the four corners against -130
  (section 4.2, run CI13).
- The system bench takes more than 20 minutes of one core: 3315 to 4815
  CPU seconds in run CI13 at 14 ps. A whole CI run takes more than 45
  minutes on 8 cores: 101 minutes in run CI13 (README, section 1.1).
- The phase noise is an estimate, because ngspice has no periodic noise
  analysis: Leeson's formula for the tank, and .noise densities times
  sensitivities read from steps in lock for the bias paths.
