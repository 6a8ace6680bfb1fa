Clutank design review
=====================

1 Findings
----------

The plan was reviewed by reading before any design work, and a second
reading added R10 to R13. R14 to R16 come from a review of the AC-coupled
PMOS pair before it was built, and R17 to R22 from a review of the
common-mode and amplitude loops before either was built, R23 from
reading the documents against the logic and the benches, and R24 from
counting the bias noise's paths in the noise bench. Each finding is listed once with its failing case,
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
     - 54 cycles per trial at the full window and 30 at the short one,
       done 269 cycles (6.725 us) after start.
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
   * - R17
     - The amplitude trim after the search moves the band that it found,
       by about three band steps at fast_cold near 2.60 GHz.
     - high
     - Trim in band 16 before any count, a fixed band map for the tail,
       a second trim before bit 0, and the detector off for the last two
       counts.
     - Belongs to the amplitude loop, which is not built yet.
     - open, amplitude loop
   * - R18
     - A device in parallel with the source resistor can only lower the
       source voltage, so for its range the core wakes far above its
       common mode and the loop cannot pull it in before the first count.
     - high
     - cm_gate parked at a preset while en is low. The loop settles the
       common mode to within 10 mV of cm_ref 131 to 264 ns after enable
       (run L4), but the preset lies 37 to 119 mV from the final gate
       voltage, because that moves with the band (failure 23).
     - startup bench (startup_cm_20mv, startup_cm_10mv, startup_preset),
       reference_start.
     - settling fixed, preset open
   * - R19
     - The reference's noise, near 58 nV/rtHz, reaches the oscillator at
       any loop bandwidth that settles.
     - high
     - cm_ref filtered by 3.2 Mohm and 10.9 pF (4.6 kHz), shorted while
       hold is high, so its noise at 1 MHz is 1.5 to 2.1 nV/rtHz (run R2).
       The common mode is sensed at the inductor's centre tap. The
       amplifier's own noise, 7.6 to 9.8 nV/rtHz, misses its 4 nV/rtHz
       (failure 22).
     - reference_line (noise, hold step), cm_amp_noise.
     - reference fixed, amplifier open
   * - R20
     - The plant's gain spreads beyond the loop's bandwidth window, and
       an .ac run at the operating point sees a core that is not
       oscillating.
     - medium
     - Triode device of 60 um / 0.5 um beside 356 ohm of poly, a
       single-stage amplifier with 30 pF at its output. Steps of cm_ref
       and of the source current with the core oscillating settle within
       124 ns with at most 6% overshoot in bands 0 and 31 at every corner
       and at the fast-hot crossing (run L2). The .ac gain at the
       operating point is printed beside it, and at the cold corners it
       shows the amplifier near its rail, as expected of a core at rest.
       Its gain at 1 MHz must stay above -30 dB, which a loop driven to a
       rail by positive feedback misses by over 20 dB (fault
       cm_amp_inputs_swapped).
     - cm_loop bench (cm_loop_overshoot, cm_loop_error), cm_ac bench
       (cm_loop_gain).
     - fixed
   * - R21
     - The tune benches read their first levels before the swing has
       settled.
     - medium
     - The first level is held 500 ns, and every level is read over the
       last 20 ns of its hold (failure 21). Doubled holds moved the gain
       ratio by 1.3 to 1.9% in five runs of tune_low and tune_high, and by
       2.7% in band 0 at slow_hot (1.98 to 1.93), always downward, so the
       committed holds read the higher ratio (run D1).
     - tune benches at the corners and the fast-hot crossing (run L3),
       doubled holds (run D1).
     - open at slow_hot band 0
   * - R22
     - Swing and supply move the frequency, and nothing measures it.
     - medium
     - The noise bench takes its noise and loaded Q from the extracted
       core, and prints df/dCM, df/dvdd and df/dA in band 16 at mid-rail
       at every corner, with the centre tap's noise at 1 MHz and the
       phase noise that df/dCM makes of it. That phase noise misses its
       -130 dBc/Hz (failure 28).
     - noise bench, cm_noise_phase_noise (listed).
     - open
   * - R23
     - Documents had hold rise at start, the first count 400 ns after
       start, and en as a power-down.
     - low
     - Timing corrected; the buffers' current and a new search after a
       temperature change stated.
     - Reading the RTL.
     - fixed
   * - R24
     - Leeson's tank term alone missed the bias noise that reaches the
       frequency in lock.
     - high
     - Every path counted; the sinks' bias filtered (failures 29 to 34).
     - noise bench, phase_noise_paths.
     - fixed
   * - R25
     - The reference's mismatch, 33 mV sigma, moved the model rows at every
       new mismatch draw.
     - high
     - Degenerated mirror, standard-threshold pair, faster loop (failure 25).
     - reference_offset, reference_settling.
     - fixed
   * - R26
     - en falling stopped ngspice at three corners: bias_n's fast fall
       pulled nsrc2 to 0.1 V below vss, where the kit's resistor model
       breaks.
     - medium
     - xn12 lengthened to 4 um (failure 37).
     - bias_cycle, bias_power_cycle, bias_power_down_dip.
     - fixed
