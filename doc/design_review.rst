Clutank design review
=====================

1 Findings
----------

The plan was reviewed by reading before any design work, and a second
reading added R10 to R13. R14 to R16 come from a review of the AC-coupled
PMOS pair before it was built. Each finding is listed once with its failing case,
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
     - PMOS pair and tail in pfet_01v8_lvt, then the AC-coupled pair of
       R14 to R16, which takes the budget from the tank's peak.
     - startup bench (tank common mode, core current, tail headroom).
     - fixed by R14 to R16
   * - R3
     - The short side of the tune window (0.31 V at 1.62 V) cannot carry
       the search error when a band holds only 2 steps.
     - high
     - Half-window rule, about 3.2 steps per band at typical. With the
       AC-coupled core the measured bands tune 12.9 to 53.1 MHz on each
       side of mid-rail, the least below mid-rail in band 0 at slow_hot,
       and the system row holds at every corner (run CI2). On the model,
       the least half window of any band and mismatch seed is 0.94 steps
       below mid-rail at slow_cold and 1.26 steps above it at fast_cold,
       and what is left after half a step and one count is at least
       2.3 MHz at slow_cold, 5.0 at slow_hot, 8.1 at fast_cold and 12.8
       at typical (run CI2).
     - Tune benches print the range below and above mid-rail, system
       row, model_tune rows, the model bench's half-window figures.
     - fixed
   * - R4
     - The varactor's accumulation edge sits low in the window, so the
       step-gain ratio exceeds 3.
     - medium
     - C-V first, then the common mode. The AC-coupled core holds it near
       1.0 V (failure 8).
     - varactor_cv bench, kvco_ratio rows.
     - fixed
   * - R5
     - A 10-bit counter with carry cannot close at 725 MHz at the slow
       library corner.
     - high
     - Only a 2-bit prescaler at div4, gated at its source. The upper
       count is clocked by its MSB through a clock buffer. The prescaler
       is a Johnson ring, because a binary one with an xor2 in its loop
       missed the slow corner (failure 12).
     - Flow slack rows (make flow, run F1).
     - fixed
   * - R6
     - The acknowledge was left out of the schedule, and a search with no
       div4 or a dropped enable can hang with hold high.
     - medium
     - 54 cycles per trial, done 341 cycles (8.525 us) after start.
       Timeouts on the first edge and on the acknowledge end with done
       and error.
     - logic_bench cases with div4 held low and an interrupted search,
       logic_reset.
     - fixed
   * - R7
     - A MIM pad for the fixed capacitance puts band 31 below 2.60 GHz at
       cap high.
     - medium
     - Fixed capacitance from inverted nfet_01v8 devices, never a MIM pad.
     - tune_high at the slow corners.
     - fixed
   * - R8
     - The constant-gm reference falls when cold, so the amplitude has no
       margin at slow_cold.
     - medium
     - Tail sized for amplitude at slow_cold with that corner's own
       reference, which is now an n-diffusion resistor so the current
       falls less when cold. Band 0 reaches 1.47 Vpp at slow_cold (run
       W3).
     - startup and bias_start benches.
     - fixed
   * - R9
     - Faults aimed at the system row rerun it at every corner, beyond the
       CI time aim.
     - medium
     - Faults aim at short rows. The system bench has a 20-minute ceiling
       of one core per corner, which it misses with the extracted core
       (README, section 1.1).
     - The divider fault aims at divider_top_band, the model fault at
       model_tune_low (32 model runs, each making its own tables), the
       logic fault at logic_bench and the prescaler fault at
       flow_slack_slow. Run times in the README.
     - fixed for faults, ceiling open
   * - R10
     - A step of negative gain inside the window (inversion at the top)
       gives a ratio that still meets 3.0 by magnitude, and the loop can
       latch at the rail.
     - high
     - The gain ratio fails on any step that is not positive. The
       AC-coupled core holds every step positive at the four corners
       (failure 8), but the last step collapses at fast process, 85 C
       and 1.62 V (failure 11).
     - tcltest cases with a reversed last step, for the tune benches and
       for the model's tuning curves, kvco_ratio rows, model rows, make
       crossings.
     - fixed at the corners, crossing open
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
       The model's clamp has its own time constant, and logic_bench
       checks the tune at the first count with a 100 ns clamp, and that a
       300 ns clamp is caught (failure 15).
     - fixed
   * - R13
     - Window settings of 16, 24 and 32 cycles break the tune-range budget
       made for 48.
     - medium
     - No window port. W is fixed at 48 reference cycles.
     - clutank_cal has no window input.
     - fixed
   * - R14
     - At slow_hot, 1.62 V, the constant-gm current lifts the common mode
       and the tail's Vdsat together, so no operating point is left, and a
       replica that copies only Vgs and Vsg cannot follow vdd.
     - high
     - Tail six times wider at about the same current. vbp from a
       wide-swing replica (a narrow copy of the pair device, one Vsg below
       vdd). Reference resistor in n diffusion, so the tail current rises
       less with temperature. The tail still dips below Vdsat at the
       tank's peak (failure 10).
     - startup bench (both saturation margins, common mode and vbp at every
       corner).
     - margin open, rows met
   * - R15
     - The tank's peak runs into vtail, so the amplitude misses its row.
     - high
     - Budget taken from the peak. The amplitude is voltage-limited at
       1.3 to 3.0 Vpp, and the common mode sits near 1.0 V, where the
       varactor C-V sweep puts it at each corner's own swing.
     - startup bench amplitude at both slow corners, varactor C-V sweep
       (run V1), kvco_ratio rows.
     - fixed
   * - R16
     - The common-mode step at enable lifts the PMOS gates above vdd minus
       a threshold and cuts the pair off.
     - medium
     - vbp and the gates are held at vss while en is low, so they rise
       with the common mode.
     - startup bench from the powered-down state prints gate_step_v, the
       gates' 2 ns mean above vbp after enable (0.036 V at slow_cold, run
       R1).
     - fixed
