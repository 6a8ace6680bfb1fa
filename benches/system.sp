system: band search for 2.45 GHz, then the tune window
* ----------------------------------------------------------------------------
* system.sp                 whole oscillator with the calibration logic
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/system_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xfixture  vdd  en  hold_fixture  out_p  div4  fixture
xvco      vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco
xlogic    vdd  0  clk_ref  start  div4  b0  b1  b2  b3  b4  hold  done  error  busy
+         tune_low  tune_high  system_logic

* 40 MHz reference from a 50 ohm source with 200 ps edges. In steps of
* max_step the trapezoidal rule turns the oscillator by 2 atan(w h / 2) in
* place of w h, so the simulated oscillator runs slow, by 0.39% at 2.45 GHz
* and 14 ps. The reference's period is stretched by the same fraction at
* 2.45 GHz, so the search counts what the circuit's oscillator would.
* post_system.tcl puts the fraction back in the frequencies that it reads,
* and reads done in the circuit's time from reference_slow. max_step is the
* step of the tran line below.
.param max_step = 14p
.param turn = {3.14159265358979 * 2.45g * max_step}
.param slow = {atan(turn) / turn}
vref      ref_src  0  pulse(0 {vdd} 0 200p 200p {12.3n / slow} {25n / slow})
.csparam reference_slow = {slow}
rref      ref_src  clk_ref  50

* start follows en, 20 ns after power-up
vstart    start_src  0  pwl(0 0 20n 0 20.2n {vdd})
rstart    start_src  start  1k

* Synthesizer's tune drive. The loop filter starts discharged, is clamped at
* mid-rail while hold is high, and after done follows the stand-in's steps
* to 0.5 and 1.3 V.
btune     tune_src  0  v = v(tune_high) > vdd / 2 ? 1.3 :
+                      (v(tune_low) > vdd / 2 ? 0.5 :
+                      (v(hold) > vdd / 2 || v(done) > vdd / 2 ? vdd / 2 : 0))
rtune     tune_src  tune  500
ctune     tune      0     10p

* tank noise, about sqrt(kT/C)
.ic v(xvco.tank_p)={1.0 + 25u} v(xvco.tank_n)={1.0 - 25u}

.save v(xvco.tank_p) v(xvco.tank_n) v(tune) v(done) v(error) v(b0) v(b1) v(b2) v(b3) v(b4)

* ngspice cuts the truncation tolerance to 1 wherever a code model is
* present, which costs half again as many time points. The logic only
* samples edges, so the tolerance of the other benches is restored. The
* fixture selects KLU.
.option xtrtol=7

.control
set wr_singlescale
set wr_vecnames
* The step is max_step. Only the last 0.7 us is kept, from before done to
* the end.
tran 14p 7.2u 6.5u 14p
print reference_slow > system_reference.txt
let diff = v(xvco.tank_p) - v(xvco.tank_n)
let tune = v(tune)
let done = v(done)
let error = v(error)
let band0 = v(b0)
let band1 = v(b1)
let band2 = v(b2)
let band3 = v(b3)
let band4 = v(b4)
wrdata system.dat diff tune done error band0 band1 band2 band3 band4

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
