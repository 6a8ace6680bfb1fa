Clutank design failures
=======================

Each entry gives the symptom, its cause, the fix and the run that showed it.
Unless another run is named, the runs are ``signoff sim`` of the named bench
at the typical corner, on the schematic.

1 Bank unit too large
---------------------

Symptom
   The first bank, with 6 x 6 um MIM units, spanned 1.03 pF differential
   between band 0 and band 31 against the 0.70 pF budget (a tank-capacitance
   deck with the bank alone, 1 V differential at 2.45 GHz).
Cause
   Each series MIM was 75.6 fF, so a unit moved 33 fF instead of 23 fF.
Fix
   5 x 5 um units. The same deck then gave 0.826 pF in band 0 and 0.138 pF
   in band 31, a span of 0.688 pF.

2 Lossy fixed capacitance
-------------------------

Symptom
   The first oscillator reached only 0.77 to 0.91 Vpp differential in band 0
   with 2 mA in the core.
Cause
   The fixed tank capacitance was an accumulation-mode pfet_01v8 with its
   well on vss. The kit's model gives it a Q of 2.8 at L = 2 um and 11.5 at
   L = 0.5 um at 2.45 GHz, so it loaded the tank with 2.3 mS, about
   430 ohm differential. An inverted nfet_01v8 of the same area gave a Q of
   about 530 (a loss deck that drove each tank element alone with 1 V
   differential at 2.45 GHz).
Fix
   clutank_fixed_cap uses inverted nfet_01v8 devices (L = 1 um, Q above
   100). Band 0 then reached 2.0 Vpp with the same current.

3 Tank common mode below the varactor's target
----------------------------------------------

Symptom
   The tank common mode is 0.74 V at typical while oscillating, against
   about 1.1 V wanted by the varactor (a flat band near +0.2 V plus 0.9 V).
   At slow_cold, 1.62 V, band 0 had grown to only 0.24 Vpp 50 ns after
   start with an ideal 25 uA reference, and the tail had 0.21 V across it
   against a saturation voltage of 0.27 V at the typical operating point.
Cause
   The stack CM + Vsg(PMOS pair) + Vsd(tail) does not fit the supply. A
   smaller NMOS pair raises the common mode but takes the tail out of
   saturation, first at slow_cold.
Fix
   None in the DC-coupled core. The AC-coupled PMOS pair of entry 8 sets
   the common mode with the NMOS pair and a source resistor, and takes the
   headroom from the tank's peak instead of the DC stack.

4 Tuning gain reverses at the top of the window
-----------------------------------------------

Symptom
   In band 0 the four 0.2 V steps gave +17.8, +14.8, +6.9 and -2.0 MHz
   (tune_low deck, first core). Band 31 gave +22.6, +19.2, +9.5 and
   -5.1 MHz. The varactor alone, at a common mode of 0.75 V and 0.45 V peak
   per side, gave a large-signal capacitance per side of 222, 168, 119, 92
   and 95 fF at tunes of 0.5 to 1.3 V (varactor_cv bench), so the
   capacitance rises again at 1.3 V.
Cause
   With the tank common mode at 0.74 V and a swing near 0.95 V per side,
   the gate goes more than 1 V below the well at a tune of 1.3 V and the
   device inverts. The steep accumulation edge sits near a tune of 0.5 V,
   so the gain falls steadily across the window.
Attempts
   (a) pfet_01v8 W = 20 um, L = 2 um per side, tail 2.5 mA: the steps above.
   (b) L = 4 um with W = 10 and 20 um: the same shape, 18.3, 15.8, 8.1 and
   -1.7 MHz for W = 10 um, and the last step still negative.
   (c) L = 1 um gave 7.6, 5.8, 2.2 and -1.5 MHz. With L = 2 um and the
   tail at 1.25 mA for a smaller swing, band 0 gave 29.6, 16.8, 6.0 and
   0.7 MHz (a ratio of 42), and band 31 still reversed.
   All three were tune_low and tune_high runs at typical with an ideal
   25 uA reference and simple inverter buffers in place of clutank_bias
   and clutank_buffer.
Fix
   None in the DC-coupled core. The varactor stays at W = 20 um,
   L = 2 um. The kvco_ratio rows are listed as unmet with their best
   figures, and the measurement fails on any step that is not positive.
   Closing them needs the common mode near 1.0 to 1.1 V, which the
   AC-coupled core of entry 8 provides.

5 Noise bench ran with the oscillator off
-----------------------------------------

Symptom
   The first Leeson estimate gave a noise factor of 0.996.
Cause
   The enable source was low at its first time point, so the operating
   point of .ac and .noise had the tail off and only resistors made noise.
Fix
   The fixture holds en high from the first time point unless a start-up
   delay is asked for. The estimate then gave a noise factor of 3.97 and
   -124.1 dBc/Hz (noise bench).

6 System bench above its CPU ceiling
------------------------------------

Symptom
   The system bench at typical was stopped by the 30-minute time-out of
   ``signoff sim``. With the time-out raised it took 35.8 minutes of one
   core, against a ceiling of 20 minutes, with seven other runs sharing
   the 8 cores (system bench, run S1). At fast_cold it did not finish
   within 45 minutes (run W1).
Cause
   ngspice reduces the transient truncation tolerance (trtol) from 7 to 1
   as soon as the deck holds an XSPICE code model, and prints so in its
   log. The bridges and d_cosim of the logic therefore made the error
   allowed on every analog step seven times smaller. The first 0.4 us of
   the bench took 60 762 time points, 12 654 of them rejected, where the
   same deck with the logic replaced by fixed sources took 40 214 and
   rejected none. A deck with only the input bridges and no d_cosim took
   61 568.
Attempts
   (a) A 15 ps maximum step took 161 000 time points for 1 us, so it saved
   nothing. (b) The KLU solver saved 8% on 0.5 us. (c) Device bypass saved
   23% on 0.5 us, but in the tune_low bench band 0 no longer settled within
   10 ns of each tune step, so it was not kept. (d) The bridge thresholds
   and delays, and the d_cosim delay, changed nothing. All four were the
   system or tune_low deck shortened and run with ``signoff sim`` at
   typical.
Fix
   ``.option xtrtol=7`` restores the tolerance that every other bench
   uses, and KLU is kept. The first 0.4 us then took 40 219 time points,
   none rejected, in 57 s instead of 132 s, and the frequency of band 16
   at mid-rail was 2.425038 GHz, the same as with fixed sources. The logic
   samples only edges, so the looser step costs it nothing. Run W2 gives
   the run times after the fix.

7 Search ends short of the target at fast_cold
----------------------------------------------

Symptom
   At fast_cold the search for 2.45 GHz ended in band 12 with done and no
   error, and 1.3 V on the tune gave 2.4491 GHz, 0.90 MHz short of the
   target (system bench, run W2).
Cause
   Band 12 runs at 2.4437 GHz at mid-rail, 6.3 MHz below the target. The
   logic keeps the nearer of the last two counts, as planned, and the
   counts of the bands were not traced in this run.
   The half-window rule needs about 11 MHz of tuning on each side of
   mid-rail, but band 12 tunes only 5.4 MHz above it. At fast_cold the
   gain of the last 0.2 V step falls to 0.6 to 1.6 MHz/V in the measured
   bands, the same varactor inversion that reverses it at typical
   (entry 4, tune benches of run W2).
Fix
   None in the logic, which picks the nearer band as the plan requires.
   The fix is the tuning curve of entry 4, which entry 8 restores.

8 Tuning-gain ratio of the AC-coupled core
------------------------------------------

Symptom
   The first AC-coupled core (NMOS pair W = 40 um, no source resistor)
   held the tank common mode at 0.94 V at typical, 0.99 V at slow_hot,
   0.89 V at slow_cold and 0.90 V at fast_cold while oscillating. Band 16
   gave gain ratios of 2.70, 3.60, 2.66 and 2.26, with the last 0.2 V
   step the weakest everywhere but slow_cold (run X1).
Cause
   The common mode sat below the varactor's target (run V1 and the C-V
   table below), and it falls as the swing grows, because the NMOS pair
   rectifies. Band 31, with the largest swing, had the lowest common mode
   and the weakest top step, while band 0 at the slow corners, with the
   smallest swing, wanted a lower common mode than the rest.
Attempts
   (a) 55 ohm under the NMOS sources: band 16 met at every corner (worst
   2.92 at slow_hot), but band 31 gave 3.72 at slow_hot (run X2).
   (b) 90 ohm, the reference resistor in n diffusion so that the tail
   current rises less with temperature, and 60 um less fixed
   capacitance: every band at every corner at or under 2.40 (run X3).
   (c) The same sizes with the reference diode drawn as 5 um fingers like
   the tail, which gave 15% less tail current: band 0 at slow_cold rose
   to 3.37 (run X4). A 1:21 mirror and 90 ohm brought the worst of the
   twelve runs to 2.83 (run X5).
Fix
   Attempt (c) is the committed core. The tune benches on the schematic
   give ratios of 1.40 to 2.70, the worst in band 31 at slow_hot (run T1).
   The swing is voltage-limited in most bands, 1.3 to 3.0 Vpp over the
   corners (run R1), which flattens the capacitance curve as run V1
   predicts.

The varactor C-V bench drove the varactor pair alone at a set common mode
and swing per side (run V1). The table gives the largest over the smallest
of its four capacitance steps at swings of 0.3, 0.4 and 0.5 V per side
("rev." where a step reverses). While oscillating, the core sits at
1.00 V and 0.53 to 0.66 V per side at typical, 0.99 to 1.08 V and 0.33 to
0.52 V at slow_hot, 0.93 to 0.99 V and 0.38 to 0.56 V at slow_cold, and
0.98 V and 0.67 to 0.76 V at fast_cold (run R1).

======  ==================  ==================  ==================  ==================
CM (V)  typical             slow_hot            slow_cold           fast_cold
======  ==================  ==================  ==================  ==================
0.85    6.01 / 5.05 / 4.06  61.2 / rev. / rev.  2.96 / 1.99 / 1.56  3.30 / 2.26 / 1.73
0.90    4.31 / 3.22 / 2.49  10.2 / 9.27 / 7.65  2.16 / 1.53 / 1.30  2.46 / 1.71 / 1.40
0.95    3.20 / 2.30 / 1.82  5.68 / 4.52 / 3.52  2.58 / 1.66 / 1.33  2.18 / 1.51 / 1.26
1.00    2.36 / 1.74 / 1.46  3.96 / 2.96 / 2.32  3.52 / 2.10 / 1.52  3.01 / 1.87 / 1.43
1.05    2.05 / 1.51 / 1.26  2.88 / 2.14 / 1.75  4.41 / 2.70 / 1.78  3.95 / 2.38 / 1.65
1.10    2.78 / 1.84 / 1.43  2.12 / 1.64 / 1.43  4.82 / 3.40 / 2.17  4.63 / 3.03 / 1.97
1.15    3.59 / 2.29 / 1.65  2.15 / 1.58 / 1.31  5.42 / 4.26 / 2.79  5.12 / 3.83 / 2.46
======  ==================  ==================  ==================  ==================

9 Slow tail-gate slew at enable
-------------------------------

Symptom
   With the tail six times wider, band 0 at slow_cold reached 90% of its
   amplitude 369 ns after enable, against 300 ns (startup bench, run U1).
   The core current stayed near zero for the first 110 ns.
Cause
   The tail's gate holds about 14 pF, and the 16 uA reference leg at
   slow_cold pulls it down from vdd at under 0.1 V/ns.
Fix
   The reference leg xn5 is eight copies of xn1 and the diode xp6 is
   scaled to match, so bias_p slews eight times faster for 0.3 mW. The
   same run gave 179 ns (run U2), and the committed sizes 116 ns (run R1).

10 Tail below saturation at the tank's peak
-------------------------------------------

Symptom
   The tail's average saturation margin while oscillating is -0.089 V at
   slow_hot, -0.033 V at typical, +0.012 V at slow_cold and +0.066 V at
   fast_cold (startup bench, run R1), against 50 mV at every corner.
Cause
   At 1.62 V the tank's peak, the conducting PMOS and the tail share what
   the common mode leaves. The swing grows until the PMOS pair and the
   tail enter triode at the peak, so the amplitude is voltage-limited and
   the tail spends part of each cycle below its Vdsat.
Attempts
   (a) A tail of 4000 um instead of 3000 um lowered Vdsat from 0.159 to
   0.143 V at slow_hot, and the margin stayed near -0.035 V (run X6).
   (b) vbp 50 mV lower raised the current and the common mode, and band 0
   at slow_hot rose to a ratio of 3.04 (run X7).
Fix
   None. Every row is met with the tail in triode at the peak, and the
   plan's margin is listed in signoff/pending.

11 Tuning gain collapses at fast process, 85 C and 1.62 V
---------------------------------------------------------

Symptom
   At the crossing of fast transistors with 85 C and 1.62 V (low
   resistors and capacitors), the last 0.2 V step fell to 16.5 MHz/V in
   band 0 and 14.5 MHz/V in band 31, for gain ratios of 4.91 and 9.28
   (make crossings, extracted, run C1). The tank common mode was 0.93 to
   0.97 V, where the varactor wants about 1.1 V at 85 C (run V1). Every
   other block and row held at the four crossings.
Cause
   The common mode is the NMOS pair's Vgs plus the tail current times the
   source resistor. At the fast process the NMOS threshold is lower, and
   at 1.62 V the tail leaves saturation, so neither term follows the
   varactor, whose window moves with temperature but hardly with
   process.
Attempts
   All three were the tune deck on the schematic, band 31 at the crossing
   and bands 0 and 31 at the four corners and the two hot crossings.
   (a) Source resistors in n diffusion, for a larger temperature
   coefficient: the ratio at the crossing fell from 14.3 to 8.30 on the
   schematic (run X8). (b) The reference resistor in res_high_po again,
   so that the tail current rises with temperature: 2.77 at the crossing,
   but band 0 at slow process, 85 C and low resistors rose to 15.3,
   because the current then follows the resistor's spread (run X9).
   (c) A reference resistor of both materials in series: 12.2 at the
   crossing and 4.17 in band 31 at slow_hot (run X10).
Fix
   None in this revision, and the crossing is listed in signoff/pending.
   Holding the common mode to the varactor's window over process needs a
   common-mode loop that senses the tank and sets the NMOS sources, with
   its own review and stability bench.

12 Binary prescaler misses the slow corner
------------------------------------------

Symptom
   With a binary prescaler, whose MSB register takes the xor2 of both bits,
   the routed logic missed setup by 0.20 ns at ss_n40C_1v60 and by 0.06 ns
   at ss_100C_1v60 (run F0). The logic testbench passed.
Cause
   At ss_n40C_1v60 a dfrtp_1 takes 0.77 ns from its clock to a falling Q
   and needs 0.35 ns of setup for a falling D, which leaves 0.26 ns of the
   1.379 ns period before the 5 % derate. The xor2 took 0.38 ns.
Fix
   A two-bit Johnson ring (00, 01, 11, 10), with only an inverter in its
   loop. Its MSB equals the binary MSB, so the upper count is clocked as
   before, and the LSB is decoded by an xor2 on the way to the reference
   domain, whose crossing is bounded by a reference period. The ring's
   setup slack is 0.16 ns at ss_n40C_1v60 (run F1).
   tests/faults/flow_binary_prescaler.patch plants the binary prescaler
   again.

13 Balanced div4 tree fails the clock gate's enable check
---------------------------------------------------------

Symptom
   With the flow's own clock tree, the second register of the run
   synchronizer was clocked 0.30 ns after the clock gate, and the gate's
   enable check missed by 0.13 ns at ss_n40C_1v60 (run F2).
Cause
   The tree builder treats the clock gate as a sink of its own and puts
   the ungated registers behind two more clkbuf_16, to balance them with
   the gated ones. No timed path joins the two groups, because the count
   reset between them is bounded with the clock latency ignored.
Fix
   div4 and the gated div4 get no tree, and CTS_ARGS names only clk_ref
   and the prescaler clock. The seven ungated registers and the gate's
   clock pin sit on the div4 net itself, and the two ring registers on the
   gate's output. The enable check then has 0.17 ns at ss_n40C_1v60
   (run F1).

14 Model frequency 0.6% below the oscillator
--------------------------------------------

Symptom
   The first tables, from a 30 ns sinusoidal drive of the extracted core,
   put every band 0.58 to 0.61% below the tune benches at 0.9 V, typical
   (model equation on the tables against run T2, a ``signoff sim`` of the
   three tune benches on the extracted core).
Cause
   Two parts. The swing shifts vbp and the PMOS gates through the gate
   resistors, with a time constant near 130 ns, and the shift lowers the
   core's capacitance by about 25 fF. A 700 ns drive settled at 1710.6 fF
   in band 16, where the oscillator, measured through its inductor
   current, held 1714.1 fF after 600 ns. The drive also left out the
   buffers, which add 14 fF across the tank.
Fix
   The drive settles for 300 ns before its first tune sweep and 50 ns
   after the band switch, and it carries both buffers with their loads.
   The tables then put band 16 within 0.3% of the core and inductor alone,
   which run without the buffers (run T3, a development run of the model
   bench at typical).

15 Clamp too slow by 1.5 ns
---------------------------

Symptom
   In the logic testbench on the model, a 100 ns clamp left the tune 21.2
   mV from vdd/2 when the first count window opened, against 20 mV
   (case clamp_100ns).
Cause
   hold rose on the third reference edge after start and run 15 cycles
   later, so the clamp had 375 ns where the rule allows for 400 ns.
Fix
   One more amplitude cycle, so that hold leads the first count by 16
   reference cycles. done now rises 341 cycles (8.525 us) after start.

16 Neighbour check stricter than the count
------------------------------------------

Symptom
   With the typical tables of the model, the logic testbench case
   sweep_2420mhz kept band 18 where band 17 lies 3.5 MHz nearer at
   vdd/2, and the case failed (case sweep_2420mhz, listed as a miss).
Cause
   The testbench accepted the neighbour only when the two bands lay
   within one count (3.33 MHz) of the same distance from the target. Each
   of the two compared counts is quantized by up to one count, so band 17
   counted 723 and band 18 counted 729 against 726, and the tie went to
   band 18 as the search is meant to break it. The search's budget in
   each band is half a step plus one count on each compared count.
Fix
   The testbench accepts the neighbour within two counts, and the tune
   rows of the model judge whether the band kept can still reach its
   target. The case passes with the typical and fast_cold tables of the
   model (tests/logic.tcl on the tables that make model-tables copied,
   run M2).

17 Model off by 0.53% in band 31 at fast_cold
---------------------------------------------

Symptom
   model_agreement missed at fast_cold with 0.531%, the model putting
   band 31 at 2.7275 GHz and the core at 2.7131 GHz. The error in band 31
   went from +0.53% at fast_cold to -0.36% at slow_cold, and stayed
   within 0.26% in the other bands (run M1, ``signoff sim`` of the model
   and agreement benches at the four corners).
Cause
   Two parts. The tables were taken at band 16's amplitude, but the swing
   grows from band 0 to band 31 (2.65 to 3.04 Vpp at fast_cold, 1.51 to
   2.24 Vpp at slow_cold), and the core's own capacitance and the
   varactor's follow the swing. Tables taken at band 31's amplitude put
   band 31 within 0.08% of the core at both corners (run X11, the tables
   at seed 0 with band 31 setting the amplitude). The agreement bench
   also measured band 31 from 100 to 200 ns after the band switch, while
   its frequency still rose by 0.08 to 0.17% every 50 ns at the slow
   corners, because the swing moves vbp and the PMOS gates with a time
   constant near 130 ns.
Fix
   The tables hold the fixed part, the amplitude and the varactor at
   band 0 with every unit on and at band 31 with every unit off, each at
   its own amplitude, and the model takes both between their two ends by
   the band code. The agreement bench holds band 31 for 500 ns. With the
   drive stepping to band 31's amplitude and settling 150 ns more, the
   largest error was 0.46% in band 31 at slow_hot, where the model lay
   0.16 to 0.46% below the core in every band (run A2, the agreement bench
   at the four corners). The bias shift there settles with 190 ns, so
   300 ns of drive still left about 4 fF of it. The drive now takes each
   end band in a run of its own from power-up, at the middle tune, and
   the settled capacitance comes from three windows at 30, 60 and 90 ns,
   where the shift follows one exponential. Windows at 40, 80 and 120 ns
   gave the settled value within 0.5 fF of windows at 160 to 280 ns, and
   those at 30, 60 and 90 ns within 0.8 fF (run X12, the drive deck at
   typical and slow_hot recorded from its start). The same windows taken
   after a band switch inside one run put band 31 0.48% low at slow_hot,
   with a time constant of 25 to 80 ns against 98 to 153 ns in the other
   runs, so the shift left from the first band had not come down to one
   exponential (run X14). The units, which the shift does not reach, are
   the mean of the same windows, and the drive no longer sweeps the tune,
   because the varactor is taken alone. The largest error of the four
   bands is then 0.18% at slow_hot, 0.14% at typical, 0.12% at fast_cold
   and 0.09% at slow_cold (run X13, the committed tables at seed 0
   against the core of run A2), and the tables take 34 to 35 CPU seconds
   a corner and seed instead of 87.

18 Clean-clone CI over its hour
-------------------------------

Symptom
   The rows of the oscillator's configuration took 53.4 minutes, and the
   model fault then ran its 32 model benches two at a time, so the run
   was stopped after about 70 minutes with the fault unfinished (run
   CI1).
Cause
   signoff starts the benches in the order of the rows, so the system
   bench at fast_cold, 36 minutes of one core, starts only after the 32
   model runs, which then took about 165 s each. In the fault phase
   signoff splits its 8 jobs evenly among the four faults, two each.
Fix
   The tables were made cheaper (entry 17), and the model bench takes
   about 45 s alone. `make test` gives signoff 16 jobs, so the model
   fault runs four at a time, and runs the core's configuration beside
   the oscillator's at low priority. The whole of `.ci/run` then took
   55.3 minutes (run CI2).

19 Reference too slow to charge its filter
------------------------------------------

Symptom
   500 ns after enable the startup bench left the tank common mode 66 to
   190 mV above cm_ref at every corner, and cm_ref itself was near 0.83 V
   at typical against its 1.034 V operating point (startup bench at the
   four corners, extracted, run L5).
Cause
   While hold is high the switch shorts the filter resistor, and the
   reference's output resistor Rout (49 kohm) charges the 10.9 pF filter
   capacitor and the amplifier's input pair with a time constant near
   0.5 us. The loop followed cm_ref down to its own range and stopped
   there.
Fix
   A five-transistor follower between the reference and the filter, at
   about 200 uA, and a hold switch of twice the width. cm_ref then settles
   to 1% in 110 to 320 ns after enable, and its step when hold falls stays
   under 0.3 mV (reference benches at the four corners, run R2).

20 Reference loop oscillating inside the oscillator
---------------------------------------------------

Symptom
   With the first follower, cm_ref sat at 1.48 V at fast_cold, 0.55 V
   above its line, and the reference's output node swung between 1.0 and
   1.9 V every 24 ns (startup deck at fast_cold, band 31, with the
   reference's inner nodes saved, run L5).
Cause
   The follower's tail mirrored nbias, the tail bias of the reference's
   own amplifier, so fourteen tail gates loaded that node and slowed the
   amplifier's bias inside its loop. Alone with a quiet supply the
   reference only rang, and in the oscillator it kept oscillating.
Fix
   The follower takes its bias from a mirror leg of its own off the
   PMOS mirror gate. The reference then settles at every corner inside
   the oscillator (run L4).

21 First tune level read as a mean over its settling
----------------------------------------------------

Symptom
   With the first level held 500 ns, tune_low at fast_cold printed a gain
   ratio of 4.91, where the frequencies over the last 25 ns of each hold
   gave steps of 56.6, 60.7, 56.4 and 35.7 MHz/V, a ratio of 1.70 (tune
   benches at the four corners, extracted, run L3).
Cause
   The frequency of a level was the mean from the point where the swing
   reached 95% of its final value to the end of the hold. After enable
   the swing settles with the PMOS gates' bias shift and the common-mode
   loop, and the frequency at 0.5 V fell by 5 MHz from 300 to 490 ns, so
   the mean read 2.2903 GHz against 2.2815 GHz at the end of the hold.
Fix
   Each level is read over the last 20 ns of its hold, and the first
   level is held 500 ns. The same records then give ratios of 1.34 to
   1.89 in band 0 at the four corners (run L3).

22 Common-mode amplifier noise above 4 nV/rtHz
----------------------------------------------

Symptom
   The amplifier's input noise at 1 MHz is 7.6 to 9.8 nV/rtHz over the
   corners against 4 (cm_amp bench, schematic, run P1).
Cause
   At 77 uA a device of the kit's nfet_01v8 shows about 4.2 nV/rtHz of
   thermal noise on its own, near 1.7 times 4kT/gm, so the pair alone is
   near 6 nV/rtHz at 0.15 mA before its loads.
Attempts
   All three at typical on the cm_amp bench. (a) Pair W = 120 um,
   L = 1 um, with a 1 : 0.5 output mirror: 14.7 nV/rtHz. (b) Pair
   W = 240 um, L = 1 um, mirrors 1 : 1: 10.4 nV/rtHz. (c) Pair W = 480 um,
   L = 1.5 um, with wider mirrors: 8.5 nV/rtHz.
Fix
   None in this revision. Reaching 4 nV/rtHz needs about three times the
   pair current and a larger compensation capacitor. The row is listed in
   signoff/pending with its figure.

23 Preset of cm_gate off its final value
----------------------------------------

Symptom
   At enable cm_gate sits 37 to 119 mV from the value that the loop
   settles to, the worst at slow_hot (startup bench, run L4).
Cause
   The loop's final gate voltage moves with the band as well as the
   corner, because the NMOS pair rectifies more of the larger swing: at
   slow_hot it settles at 1.003 V in band 0 and 0.907 V in band 31, and
   at fast_cold at 1.085 and 1.168 V. One preset cannot lie within 50 mV
   of both bands at slow_hot, and the preset leg, a diode-connected
   device fed through a poly resistor while en is low, does not follow
   the corner's tail current.
Attempts
   (a) A scaled copy of the source resistor beside the device: 110 to
   130 mV from the target of a 1/90 S total conductance (cm_amp bench).
   (b) A long narrow diode fed through res_xhigh_po: -170 to +108 mV from
   the same target (cm_amp bench, run P1). (c) The same diode fed through
   res_high_po, 250 kohm: 37 to 119 mV from the loop's final value in the
   oscillator (run L4).
Fix
   None. The startup and settling rows hold at both slow corners with the
   preset as it is, and startup_preset is listed in signoff/pending.

24 Model agreement with the common-mode loop in the table drive
---------------------------------------------------------------

Symptom
   With the loop in the core's drive, the model missed the core's
   frequency at a tune of 0.9 V by up to 0.63% in band 31 at slow_cold and
   0.57% at slow_hot, against 0.5%, and stayed within 0.29% at typical and
   fast_cold (agreement bench at the four corners, run A3). Before the
   loop the largest error was 0.18% (run CI2).
Cause
   Each drive starts from the core's resting point, where the amplifier
   sits near its rail at the cold corners, and the loop settles the common
   mode over about 150 ns. The amplitude probes, read 8 ns into their
   drive, see the common mode before it has settled, and at slow_cold the
   tables put band 0 at 1.87 Vpp where the startup bench finds 1.65 Vpp.
   The larger swing gives the model too much capacitance.
Attempts
   All three were the agreement bench at the four corners on the
   extracted core. (a) The capacitance windows at 30, 60 and 90 ns: the
   loop's settling spoiled the single exponential of the bias shift, and
   every corner stopped on that check (run A1). (b) Windows at 150, 250
   and 350 ns: the figures above (run A3). (c) Windows at 100, 150 and
   200 ns, and the probes stepped inside one drive after 150 ns at the
   middle swing: the amplitudes then matched the startup bench within 4%
   at typical and fast_cold, but at slow_hot band 0's conductance stayed
   positive over all three probes and no amplitude was found (runs A4 and
   A5).
   (d) An ideal integrator in place of the amplifier in the drive, which
   holds the centre tap on cm_ref within 10 ns, and windows at 30, 60 and
   90 ns: 0.77% in band 31 at slow_cold (run A7). (e) The same, with the
   balance moved to the settled conductance, so that the tables' swing
   matches that of run CI3's startup bench within 7% at the four corners
   (1.54 and 2.25 Vpp at slow_cold in bands 0 and 31, against 1.65 and
   2.20 Vpp):
   0.87% at slow_cold, 0.53% at slow_hot, 0.31% at typical and 0.26% at
   fast_cold, with the model below the core in every band at slow_cold
   (run A6). (f) The servo of entry 25, attempt (c), 3 mS into 1 pF with
   a DC gain of 1000 and clamped near the rails, with probes from 0.8 Vpp
   and read at 20 ns: 0.26% at slow_cold, 0.31% at typical, 0.21% at
   fast_cold, and 0.513% at slow_hot, where the model lies above the core
   in band 0 and within 0.20% in the other three bands (run A8).
Fix
   The tables keep attempt (f): its swings are the oscillator's and its
   drive has an operating point at every mismatch sample. With the
   reference and the bias filter of entries 25 and 29 the model lies
   0.455% from the core at slow_hot (run A9), and the row is met.

25 Model rows with the common-mode loop under mismatch
-------------------------------------------------------

Symptom
   Two of the 32 model runs stopped on the tables' check that the bias
   shift settles as one exponential, at sample 3 of slow_cold (8.7 and
   then 9.1 fF between windows) and of fast_cold (2.5 and then 3.1 fF).
   At slow_hot seven of the eight samples needed more than 1.3 V for
   2.60 GHz, up to 1.70 V (model bench, run CI3).
Cause
   The mismatch samples move cm_ref by tens of millivolts, because the
   reference's amplifier and mirror offsets appear about nine times at
   its output: at slow_hot the drive's common mode was 1.066 V at sample 3
   and 1.154 V at sample 8, against 1.11 V without mismatch. A higher
   common mode adds varactor capacitance and lowers band 31, which reaches
   only 2.608 GHz at slow_hot without mismatch (tune_high bench, run CI3),
   and the model lies 0.57% below the core there (entry 24). Where the
   loop has not settled by the first window, the capacitance still climbs
   between the windows and the extrapolation is refused.
Attempts
   (a) The table drive with an ideal integrator in place of the amplifier
   (entry 24, attempt (e)): at slow_hot every sample balanced below the
   lowest probe, 1.0 Vpp in band 0, and at slow_cold sample 3 the drive's
   operating point failed with cm_gate, which had no DC path, at 3 kV
   (runs M4 and M5). (b) Probes from 0.8 Vpp in band 0 and 1.2 Vpp in
   band 31, 1 Mohm across the integrator and diodes that clamp cm_gate
   near the rails: slow_cold sample 3 then started with cm_gate at its
   upper clamp and was still settling at the first window, and slow_hot
   sample 8 needed 1.349 V (run M6). (c) 3 mS in place of 1 mS, and the
   probes read at 20 ns in place of 12: all 32 runs give tables, and
   model_overlap, model_calibration_time and model_tune_low hold at every
   corner and sample, the least tune being 0.545 V at fast_cold sample 3,
   where the common mode sits 46 mV below its 0.931 V without mismatch
   (run M7, against run CI3).
   On the reference itself, a run over 32 mismatch seeds at slow_hot put
   cm_ref's sigma at 30 mV, from the PMOS mirror (18 mV), the input pair
   (19 mV), its load (13 mV), the resistors (2.3 mV), the follower
   (1.3 mV) and the PNPs (0.7 mV) (run R3). (d) The mirror in low-threshold
   devices with 32 and 20 units and the pair at 384 um by 6 um cut the
   sigma to 3 to 3.9 mV, but the reference's start-up ratio fell to 0.806
   at slow_cold against 0.99, it settled in 5 to 10 us, and the
   oscillator's startup bench ended at 0.53 Vpp (run R4). (e) Source
   degeneration on the mirror and a MIM capacitor from its gate to the
   start-up node reached 6.5 mV, with the start-up kick's coupling
   slowing the start-up (run R4).
   (f) The reference_offset bench put cm_ref's sigma over 30 seeds at
   32.8, 30.8, 34.9 and 32.8 mV at typical, slow_hot, slow_cold and
   fast_cold (run R5). The kit's threshold mismatch per square root of
   area is 10.9 mV um for pfet_01v8_lvt, 5.5 for nfet_01v8_lvt and 3.4
   for nfet_01v8, so the lvt mirror and load cost the most per area.
   Mirror units in strong inversion (14/8 and 10/12) cut slow_hot to 7 to
   9 mV, but their gate capacitance made the loop ring for 1 to 7 us
   after enable, and a pair of 512 um2 at na and nb made the slower side
   lag, so the amplifier drove pgate the wrong way (run R6). A mirror
   degenerated by about 0.2 V of res_high_po, an nfet_01v8 pair of 64/3
   and 20 uA branches gave 4.4 to 4.6 mV and settled within 1% in 197 to
   318 ns, but its loop crossed over at 2.5 to 4 MHz against 6 to 9 MHz
   before, cm_ref rose 60 ns later, and the startup bench missed
   startup_cm_20mv at 347 and 352 ns and startup_cm_10mv at 450 ns at
   slow_hot (runs R7 and L7). Mirror devices of length 1, an amplifier at
   twice a branch current, a kick of w=1 l=0.15 released by a stronger
   sense, and followers that charge na and nb while it runs bring the
   crossover to 6 to 11 MHz. With a 1 : 22 PNP ratio for the 1.03 V line
   the sigma is 7.12, 5.83, 6.92 and 6.95 mV, and en rising settles cm_ref
   within 1% in 177, 198, 181 and 164 ns (run R8).
Fix
   Attempt (c) for the tables, and attempt (f) for the reference. With
   the reference of run R7 the model's tank common mode at fast_cold
   spread by 4.5 mV sigma over the eight samples, and model_tune_low
   needed at least 0.768 V there, against 0.545 V before (run M11, before
   the bias filter). With the committed reference and the filter it needs
   at least 0.817 V (run M12). The start-up rows hold with it, the
   closest being startup_cm_20mv at 296.6 ns at slow_hot against 300
   (run L9).

26 Core's configuration past its time-out beside the oscillator's
------------------------------------------------------------------

Symptom
   The clean-clone run of the loop's revision ended in SIGNOFF FAIL after
   88 minutes. In the core's configuration, the bank_cap run at typical,
   sample 2, had not finished after 30 minutes, while every other row of
   both configurations passed or was listed (run CI4).
Cause
   `make test` ran the core's configuration at the lowest priority beside
   12 jobs of the oscillator's on 8 cores. A niced process then gets about
   1% of a core, so a deck of 21 CPU seconds needs over half an hour of
   wall time.
Fix
   The core's configuration runs at normal priority with two jobs of its
   own, and the oscillator's with eight. A replay of run CI3's CPU times
   ends the oscillator's rows sooner with 8 jobs than with 12.

27 System bench hung at its first step inside Icarus's d_cosim shim
--------------------------------------------------------------------

Symptom
   A clean-clone run of the revision of run CI5 was stopped by CI's
   2-hour limit. Eight copies of the system deck at typical, cut to 1 ns
   and started together, left two or three of the eight asleep with no
   CPU time until a 60-second time-out, in each of three tries; seven
   copies of it cut to 30 ns and started 2 s apart left two so (run K4).
   The system runs of a CI start beside other runs, and each then has
   this chance of sleeping until its 100-minute time-out.
Cause
   Icarus runs inside d_cosim (ivlng.so) in a thread of its own, and
   ngspice's shim hands each step from one thread to the other with a
   condition variable and no flag. A debugger on a hung copy showed
   ngspice in step() waiting for the Icarus thread, and that thread in
   run_vvp() waiting for ngspice, so a wake-up was lost between them.
   ngspice is a tool of the machine and is not edited here.
Fix
   The system bench loads the calibration logic as a shared library that
   `make build` makes with Verilator and the shim sources that come with
   ngspice. Verilator's shim calls the logic in ngspice's own thread.
   Sixteen copies started together, in two rounds of eight, all ended
   (run K4). The search at typical gave band 20 at 8.525 us, as with
   Icarus in run CI5, and a margin of 21.17 MHz against 21.18 (run S5).
   Icarus still runs the testbenches and the model, which are not inside
   ngspice.

28 Common-mode noise turned into phase noise above its limit
-------------------------------------------------------------

Symptom
   The noise bench puts the phase noise at 1 MHz that df/dCM makes of the
   centre tap's noise at -98.0 dBc/Hz at typical and -92.2 at fast_cold,
   against -130, in band 16 at mid-rail. The tap carries 75 to 89 nV/rtHz
   at 1 MHz and df/dCM is -190 to -394 MHz/V (noise bench at the four
   corners, extracted core, run N2). The Leeson estimate of -124.5 dBc/Hz
   at typical leaves this path out.
Cause
   A noise summary of the centre tap at typical gave the bias block's
   devices as its largest sources: the beta-multiplier's nfet xn1 alone
   64 nV/rtHz, most of it flicker noise, then xn2, the PMOS mirror xp3 and
   xp4 and the resistor xr1, each about 20 nV/rtHz, against 5 nV/rtHz from
   the amplifier's input device (run N3). The bias sets both the tail and
   the amplifier's current, so its noise reaches the common mode past the
   loop. The figure comes from the operating point with the tank still,
   where the loop is slower than in lock, so it may err high, most at the
   cold corners, whose gain from cm_ref to the tap is 0.12 and 0.37 at
   rest against 0.98 and 1.02 at the hot and typical ones.
Fix
   The filter of entry 29 took the beta multiplier's part out of the tap's
   noise; what was left is the amplifier's own devices, the sinks' own
   flicker noise and the filter's resistor (runs B13 and CI8). The row
   stays listed, at -113.3 dBc/Hz at typical with the filter (run B23).

29 Bias noise reaches the frequency past the Leeson estimate
------------------------------------------------------------

Symptom
   Counting every path by which device noise reaches the frequency in
   lock, the noise bench put the phase noise at 1 MHz in band 20 at
   typical at -85.5 dBc/Hz, against -100, while Leeson's tank term alone
   was -124.4 dBc/Hz (run B1, the circuit before the filter). At the
   operating point the centre tap carried 79.4 nV/rtHz, the tail gate
   54.5 nV/rtHz (65.2 with the tail's own channel noise referred to its
   gate) and the mean of the PMOS gates 130 nV/rtHz at 1 MHz. In lock the
   frequency moved by -243 MHz/V of common mode, 383 MHz/V of tail gate
   and 234 MHz/V of pair-gate bias (runs B1 and B2).
Cause
   The beta multiplier's flicker noise, xn1's most of all, reached the
   tail gate through xn5 and xp6, the pair gates through the replica's
   sink xnr1, and the tap through the loop amplifier's tail, with nothing
   to filter it. The Leeson estimate counts only the tank's noise near the
   carrier.
Fix
   clutank_bias_filter gives xn5,
   xnr1 and the amplifier's tail a copy of bias_n through 2.9 Mohm into
   5.2 pF, shorted while en is low, for about 230 ns after it rises and
   while hold is high. The copy is a diode of
   eight units fed from pgate, so the filter does not load the beta
   multiplier at enable. The tail gate and vbp stay on their diodes, and
   the replica leg carries sixteen units, so that its own flicker noise is
   a quarter of one unit's, behind 7.2 kohm (entry 32). The phase noise
   at typical is -104.3 dBc/Hz with every path counted (runs CI8 and,
   with the circuit redrawn from these entries, B23).

30 Filters on the tail gate and the pair gates' bias
----------------------------------------------------

Symptom
   The first filters sat on the tail gate and on vbp. A 20 pF MOS
   capacitor on vbp was drawn with its drain, not its gate, on vbp, which
   left vbp with junction capacitance and about 90 nA of leakage at ff and
   85 C (found by reading). Turned the right way round, its charge at
   enable made startup_cm_20mv 448 ns and the settling 204 ns at slow_hot
   (run B3). Without the capacitor the phase noise fell to -110.8 dBc/Hz
   at typical (run B4), but df/dvdd in band 16 went from 0.7 to
   -151 MHz/V, and hold falling at 300 ns froze vbp 10 mV off its settled
   value, 1.85 MHz at fast_cold (run B5). With only the tail gate filtered
   df/dvdd was +88.6 MHz/V (run B6). A filter on bias_n itself made the
   settling 328 ns at slow_hot (run B7), and a replica leg of eight units
   switched on with en made it 246 ns (run B8).
Cause
   vbp sets the pair's gates through 6.5 kohm and the coupling MIMs, so a
   resistor in its path leaves it to the tank's common mode and not to
   vdd, and a capacitor on it must be charged at enable. The tail gate in
   triode follows vdd only through its gate-source share of its
   capacitance. bias_n is the beta multiplier's own diode. A strong
   replica leg with its sink still off lifts vbp and the gates while the
   core starts.
Fix
   The filter moved below the diodes, into the nfet sinks' gates
   (entry 29), fed from a copy of bias_n, and the replica leg waits for
   the beta multiplier's start-up node before it turns on. The settling is
   89 ns at slow_hot and 110 ns at slow_cold (run B12).

31 Benches started with the bias filters open
---------------------------------------------

Symptom
   With hold low from the operating point, as the fixture gave it, the
   filters were open while the oscillator started, and the start left vbp
   40 mV above its replica in a filter of run B4's kind; raising hold
   moved the frequency by -9.7 MHz (run B9).
Cause
   A filter holds whatever the start-up leaves on its node for tens of
   microseconds. In use, hold falls only when the search ends, long after
   the start.
Fix
   With the filter, the fixture holds hold high
   unless a bench asks, as in the search, so
   the filters are shorted and every bias settles as fast as without them.
   Their DC is the same, so the tuning curves are those of lock. The noise
   bench's stepped runs and the cm_loop bench drop hold at 300 ns.

32 A stiff vbp raised df/dCM and the loop's overshoot
-----------------------------------------------------

Symptom
   With the replica leg of sixteen units driving vbp straight from its
   diode, the cm_loop bench at slow_hot gave 15.5% overshoot on the
   cm_ref step in band 31, against 10, and df/dCM of -222 and -349 MHz/V
   in bands 0 and 31, against -74 and -184 with a one-unit leg. Four units
   gave 11.4%. A one-unit leg behind the filter held the overshoot at 3.3%
   but left the phase noise at -100.2 dBc/Hz at typical, and four units at
   -101.1 (runs B10 and B11).
Cause
   Both follow vbp's source resistance: the overshoot fell from 15.5% with
   the sixteen-unit diode alone to 7.0% and 3.9% behind 3.6 and 7.2 kohm
   (runs B10). The pair's gates reach vbp through 6.5 kohm each and the
   tank through the coupling capacitors, so that resistance sets how far
   the gates' bias moves with a slow common-mode change. The path inside
   the core was not traced further.
Fix
   xr_vbp, 7.2 kohm of res_high_po, between the sixteen-unit diode and
   vbp. The overshoot is 3.9% and df/dCM -77 and -191 MHz/V at slow_hot;
   3.6 kohm left 7.0%. The phase noise at typical is -104.3 dBc/Hz, and
   the gates carry 17.2 nV/rtHz at 1 MHz, of which the resistor gives
   about 10 (runs B10 and B11).

33 The model's tables with the bias filter, and a fresh mismatch draw
---------------------------------------------------------------------

Symptom
   With the circuit of entries 29 to 32, the model bench gave no tables
   at 3 of its 32 runs: the capacitance at the windows of 30, 60 and 90 ns
   moved by -1.26 and then -1.84 fF at slow_cold sample 4, and by +1.81
   and -0.67 fF at fast_cold sample 4, not as one settling exponential
   (run CI8). With windows at 60, 120 and 180 ns every run of slow_cold
   and fast_cold gave tables, but fast_cold sample 4 then needs a tune of
   0.452 V for the lowest target, against at least 0.5 V for
   model_tune_low, which run CI7 met at 0.545 V (run B15).
Cause
   The new devices of clutank_bias come before the core and the reference
   in the netlist, so every mismatch sample draws afresh. At fast_cold
   sample 4 the tank's common mode sits at 0.860 V against 0.931 V without
   mismatch, the reference's offset of entry 25; band 0 then lies about
   20 MHz higher, and the tune must go lower to reach 2.30 GHz. At
   slow_cold sample 4 the common mode sits at 0.848 V against 0.927 V,
   and the servo and the capacitance were still moving at 30 to 45 ns.
Fix
   With the filter, the tables' windows move to 60, 120 and 180 ns (run
   B15). The reference of entry 25, attempt (f), cuts cm_ref's sigma to
   5.8 to 7.1 mV, and with it and the filter every model run gives
   tables: at fast_cold model_tune_low needs at least 0.817 V over the
   eight samples of the new draw (run M12).

34 The bias filter's start-up, redrawn
--------------------------------------

Symptom
   The circuit of entries 29 to 32 was drawn again from those entries.
   With hold low through a 10 us supply ramp, bias_start's current ratio
   fell to 0.795 at typical and to almost zero at slow_hot (run B16). A
   kick of w=1 l=0.15 drove the sinks' bias 50 mV high and made
   startup_cm_20mv 300.0 ns at slow_hot (run B18). A first cut lifted vbp
   to 1.07 V at enable, and its runs were stopped. At fast_cold, sample 1
   of the model bench gave no tables, the capacitance moving by +0.080 and
   then -0.213 fF between windows, with the common mode 54 mV low (run
   B28, before the reference of entry 25, attempt (f)).
Cause
   The filter's timer opens the filter 159 to 322 ns after enable, so a
   slow ramp with hold low leaves the sinks' bias where the start-up left
   it, and it recovers through the filter in about 15 us. xp7's gate, on
   en_b, coupled the start node low at enable, and the replica leg then
   turned on before the beta multiplier. The table failure is the
   reference's offset of entry 33.
Fix
   bias_start ties hold to en, as clutank_cal holds it through the search.
   xp7's gate is at vss, a minimum pfet presets the start node while en is
   low, and the kick is xn9 in series with an nfet of w=0.42 l=0.5 gated
   by en. Start-up then gives startup_cm_20mv 246.6 ns at slow_hot and
   134.7 ns at slow_cold, and settling 141.6 ns at slow_cold against 100.3
   ns before (runs B19 and B20).

35 System bench past its time-out with the bias filter and the new reference
----------------------------------------------------------------------------

Symptom
   In two clean-clone runs of this revision the four system runs reached
   their 100-minute time-out and gave no figure: at about 5,300 CPU
   seconds each in run CI11 and 5,460 in run CI12, where run CI10 took
   2,902 to 3,375. In run CI12 the other benches also took 2.5 to 3.3
   times their run CI7 CPU time: tune_low up to 1021 s against 315,
   tune_mid 1606 against 524, startup 765 against 300 and divider 331
   against 111.
Cause
   Two parts. The circuit costs about 12% more per Newton iteration: the
   system deck cut to 0.1, 0.5 and 1.0 us, run beside the previous
   circuit's, took the same 14,369, 71,713 and 143,393 time points with
   iterations within 0.2%, and 1.115, 1.128 and 1.121 times its time
   (runs K6 and K7). With the reference replaced by a source the deck
   took 0.84 times as long, so the reference is about a sixth of the
   deck's cost. The 38% of run K5 came from cuts run at different loads.
   The rest is the machine: one iteration of the same deck took 1.06 ms
   run alone, and about 2.3 ms of CPU (4.7 ms of wall time) with 16 runs
   on the 8 cores (runs K6 and K7), so CPU time here grows with the
   load. The deck needs about 3.8 million iterations to 7.2 us, 3.7 at
   each 7 ps point with or without the calibration logic (run K6), which
   is about 4,000 s at the rate alone and more than 5,400 s under CI's
   eight jobs.
Fix
   Longer steps, with the trapezoidal rule's known shortfall put back. In
   a step h the rule turns a sine of angular frequency w by 2 atan(w h / 2),
   so post_tune.tcl, post_system.tcl and the agreement bench take the
   frequency whose turns over the steps taken add up to the phase read
   (measure::trapezoid_frequency), and the model's table drives take
   tan(x) / x, x = pi f h, out of each capacitance. The tune benches and
   the agreement bench's transient run at 14 ps, and the table drives at
   10 ps (entry 36). The system bench
   runs at 14 ps too, with its reference's period stretched by the rule's
   0.39% at 2.45 GHz, so the search counts what the circuit would. The
   cm_loop bench and the stepped noise runs, which read the common mode or
   the frequency's changes, run at 20 ps, and the noise bench's band-16
   run is a bench of its own, noise_cm, so that the band-20 runs, which
   only typical rows read, run at typical alone. Corrected, tune_low at
   typical read 2.16004, 2.16011 and 2.1601 GHz at 5, 10 and 14 ps, and
   tune_high at slow_hot 2.61476, 2.61495 and 2.6152 GHz, in 745, 495 and
   316 CPU seconds for tune_low (run J1). The system deck at typical found
   band 20, done 6.725 us after start in the circuit's time, with a
   corrected margin of 21.98 MHz at 7 ps and 22.30 MHz at 14 ps, in 5388
   and 3393 CPU seconds; cut to 0.3 us it took 3.70 Newton iterations a
   point at 7 ps and 4.21 at 14 ps (run J2). The agreement at
   slow_hot was 0.455% with both sides at 5 ps (run A9), 0.417% with the
   core corrected at 10 ps, 0.441% with the tables corrected too, and
   0.439% with both at 14 ps, where it took 620 CPU seconds against 1223
   with the tables at 5 ps and the core at 10 ps;
   the model at slow_cold kept model_tune_low at 0.692 V over its 8
   samples at 10 and 14 ps, in 129 to 138 CPU seconds a run at 14 ps
   against 163 to 202 at 10 ps (run J4). cm_loop at 20 ps gave an
   overshoot of 3.64% at typical and a common-mode error of 7.19 mV at
   slow_hot, against 3.63% and 7.18 mV at 10 ps (runs J3 and CI12), and
   the noise bench at typical -104.40 dBc/Hz against -104.36 (runs J3 and
   CI12).

36 Table drives at 14 ps failed the tables' settling check
----------------------------------------------------------

Symptom
   In run CI13 the model bench at fast_cold, sample 2, stopped on the
   tables' check that the bias shift settles as one exponential: the
   capacitance moved by 0.359 and then 0.353 fF between its windows at 60,
   120 and 180 ns, where run CI12 at 5 ps had passed.
Cause
   At 14 ps a period of the 2.45 GHz drive held 29.15 steps, so each
   window of six periods met the samples at another phase, and the
   trapezoids that project the current on the drive read a tenth of a
   femtofarad or two differently from window to window. At this sample
   the true shift is small, and the windows' own error made it look
   linear: read every 10 ns from 60 to 130 ns, the failing drive gave
   1270.33, 1270.28, 1270.45, 1270.62, 1270.67, 1270.74, 1270.69 and
   1270.89 fF.
Attempts
   (a) 29 steps a period, 14.07 ps, so that windows a whole number of
   periods apart meet the samples alike. That drive then moved by 0.605
   and then 0.262 fF, a settling ratio of 0.43, but three other fast_cold
   samples failed: 0.7 and then -0.097 fF, 0.193 and then 0.434, and 0.22
   and then 0.333 (run J5). The shift at fast_cold is a few tenths of a
   femtofarad, and at 14 ps the drive's own numerical error is of that
   size.
Fix
   The table drives run at 10 ps, where the model bench at the four
   corners read every one of its 32 runs: model_tune_low 0.692 V at
   slow_cold, model_tune_high 1.138 V at slow_hot and model_overlap 70.3%
   at fast_cold (run J6). 10 ps had kept model_tune_low at 0.692 V at
   slow_cold and the agreement at slow_hot at 0.441% before (run J4).

37 en falling stopped ngspice in the bias block
-----------------------------------------------

Symptom
   With the whole oscillator running in band 16, en falling with a 0.2 ns
   edge stopped ngspice with "Timestep too small" at node xbias.nsrc2,
   0.63 ns after the edge at typical, 0.98 ns at slow_cold and 0.38 ns at
   fast_cold; slow_hot ran through with nsrc2 at -85.7 mV (run E2). The
   bias_cycle bench at a 1 ns step ran through at every corner with
   nsrc2 at -83.7 to -195.2 mV (run E3). At 10 ps it stopped 0.63 ns
   after the edge at typical and 0.97 ns at slow_cold, and at fast_cold
   it crawled between 0.5 and 1 ns after the edge until it was stopped
   after 13.5 CPU minutes (run E4).
Cause
   en_b turned xn12 (w=0.42 l=0.15) hard on, and it pulled bias_n down in
   under a nanosecond. xn2's gate coupled that fall into its source,
   nsrc2, which only the n-diffusion resistor xr1 holds to vss. The kit's
   model of that resistor puts a p-well diode on each terminal, whose
   sidewall capacitance changes formula at 0.1 V forward, half its 0.2 V
   sidewall potential. The resistor alone, pulled below its body by a
   current ramp, stopped ngspice at -0.100 V, and a diode with the
   potential raised to 0.3 V stopped at -0.150 V (run E1). Since the sinks
   moved to the filtered sink_bias, xn12 discharges only xn1, xn2 and
   xn8, so bias_n fell several times faster than before.
Fix
   xn12 is 4 um long. nsrc2 then falls to -10.5 to -22.7 mV, the tail
   reference is at 1.000 of its operating point 2 us after en rises at
   every corner (run E5), nsrc2 falls to -14.5 to -21.6 mV at three
   points between the corners (run E8), and the whole oscillator runs through at every
   corner, its swing back to 90% 32 to 87 ns after en rises and its swing
   and supply current within 0.5% and 0.7% of those before en fell (run
   E7). startup_cm_20mv moved from 296.6 to 297.6 ns at slow_hot (runs
   CI13 and E6).
