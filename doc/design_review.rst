Clutank design review
=====================

1 Findings
----------

The plan was reviewed by reading before any design work, and a second
reading added R10 to R13. Each finding is listed once with its failing case,
its severity, the fix or the reason for none, and the test or run that
covers it. Status gives the state of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 16 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A 6.10 target word stops at N.F 63.999, so targets of 2.56 to
       2.60 GHz wrap and the search ends in band 0.
     - high
     - target[16:0] in 7.10 format.
     - Logic testbench cases at N.F 63.875, 64.0 and 65.0.
     - fixed
   * - R2
     - At slow_cold, 1.62 V, two pfet_01v8 thresholds and the NMOS Vgs do
       not fit the supply, so the tail leaves saturation.
     - high
     - PMOS pair and tail in pfet_01v8_lvt. The stack still does not fit
       at slow_cold (failure 3).
     - startup bench (tank common mode, core current, tail headroom).
     - open
   * - R3
     - The short side of the tune window (0.31 V at 1.62 V) cannot carry
       the search error when a band holds only 2 steps.
     - high
     - Half-window rule, about 3.2 steps per band at typical. Above
       mid-rail each band tunes only 3.9 to 4.6 MHz at typical, because
       the gain reverses at the top of the window (failure 4). At
       fast_cold the search ends 0.90 MHz short of the target
       (failure 7).
     - Tune benches print the range below and above mid-rail, system
       row.
     - open
   * - R4
     - The varactor's accumulation edge sits low in the window, so the
       step-gain ratio exceeds 3.
     - medium
     - C-V first, then the common mode. The DC stack gives 0.74 V against
       about 1.1 V wanted (failures 3 and 4).
     - varactor_cv bench, kvco_ratio rows.
     - open
   * - R5
     - A 10-bit counter with carry cannot close at 725 MHz at the slow
       library corner.
     - high
     - Only a 2-bit prescaler at div4, gated at its source. The upper
       count is clocked by its MSB.
     - Flow slack rows (not built yet).
     - open
   * - R6
     - The acknowledge was left out of the schedule, and a search with no
       div4 or a dropped enable can hang with hold high.
     - medium
     - 54 cycles per trial, 8.5 us to done. Timeouts on the first edge and
       on the acknowledge end with done and error.
     - Logic testbench cases with div4 held low and an interrupted search.
     - fixed
   * - R7
     - A MIM pad for the fixed capacitance puts band 31 below 2.60 GHz at
       cap high.
     - medium
     - Fixed capacitance from inverted nfet_01v8 devices, never a MIM pad.
     - tune_high at the slow corners.
     - fixed in the circuit, rows open
   * - R8
     - The constant-gm reference falls when cold, so the amplitude has no
       margin at slow_cold.
     - medium
     - Tail sized for amplitude at slow_cold with that corner's own
       reference.
     - startup and bias_start benches.
     - open
   * - R9
     - Faults aimed at the system row rerun it at every corner, beyond the
       CI time aim.
     - medium
     - Faults aim at short rows. The system bench has a 20-minute ceiling
       of one core per corner, which it misses at 24.8 elapsed minutes at
       typical (failure 6).
     - The divider fault. Run times in the README.
     - fixed for faults, ceiling open
   * - R10
     - A step of negative gain inside the window (inversion at the top)
       gives a ratio that still meets 3.0 by magnitude, and the loop can
       latch at the rail.
     - high
     - The gain ratio fails on any step that is not positive. The circuit
       still reverses at the top of the window (failure 4).
     - tcltest case with a reversed last step, kvco_ratio rows.
     - measurement fixed, circuit open
   * - R11
     - Dropping en and start during a count leaves a stale search, which
       finishes on a half-length count 70 MHz off with done and no error.
     - high
     - start low aborts and clears both clock domains asynchronously,
       every rising edge starts afresh, and the acknowledge wait has a
       timeout.
     - Logic testbench case with start dropped at 1.0 us and raised at
       5 us.
     - fixed
   * - R12
     - With a slow clamp the tune is still low during the first count, so
       band 16 is kept 14 MHz off.
     - medium
     - The tune must be within 20 mV of vdd/2 before the first count. With
       the 400 ns wait this bounds the clamp's time constant to 100 ns,
       a rule given in the README's calibration section.
     - system bench starts the tune from 0 V through the 500 ohm clamp.
       The model's clamp term is not built yet.
     - fixed in the rule, model open
   * - R13
     - Window settings of 16, 24 and 32 cycles break the tune-range budget
       made for 48.
     - medium
     - No window port. W is fixed at 48 reference cycles.
     - clutank_cal has no window input.
     - fixed
