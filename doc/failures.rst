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
   None in this revision. The DC-coupled core is kept, and the AC-coupled
   PMOS gates of the plan's fallback need their own review first. The
   startup rows at the slow corners stay pending.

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
   Closing them needs the common mode near 1.1 V, that is, the reviewed
   AC-coupled fallback.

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
   The fix is the tuning curve of entry 4, and the system row stays
   listed at fast_cold.
