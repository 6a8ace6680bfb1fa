noise_cm: common-mode noise at 1 MHz and its sensitivities, band 16
* ----------------------------------------------------------------------------
* noise_cm.sp               centre tap's noise and the frequency's steps
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* band 16 at mid-rail, the middle of the range
.param band = 16

* ---------------------------------------------------------------- oscillator
* en is high from the start. hold is low at the operating point of the
* .noise at 1 MHz, as in lock, and falls 300 ns into the stepped run, so
* cm_ref is filtered as in lock.
.param hold_at = -1
xfixture   vdd  en  hold  out_p  div4  fixture  hold_level=0  hold_fall={hold_at}
+          supply_step=30m  supply_step_at=750n
xband      b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* start-up kick, about 0.5 mV across the tank
ikick      xvco.tank_n  xvco.tank_p  pulse(0 10u 10p 10p 10p 80p)

* ---------------------------------------------------------------- sensitivity steps
* A logic step through 0.5 pF lifts the filtered cm_ref by charge sharing,
* 36 to 44 mV, at 500 ns, as in the cm_loop bench. The supply steps by
* 30 mV at 750 ns (the fixture), and 200 uA into the tail's drain, about a
* tenth of the tail, moves the swing at 1000 ns.
vref_step  ref_src     0  dc 0 ac 1 pwl(0 0 500n 0 501n 1.0)
rref_step  ref_src     ref_inject  1k
cref_step  ref_inject  xvco.cm_ref  0.5p
itail_step 0  xvco.xcore.xgm_top  pwl(0 0 1000n 0 1001n 200u)

.control
set wr_singlescale
set wr_vecnames
option sparse

* ---------------------------------------------------------------- noise at 1 MHz
* The centre tap's noise at 1 MHz at the operating point, with hold low
* as in lock and the tank still, and its gain from cm_ref. At rest the loop
* is slower than in lock, where it settles a cm_ref step in about 100 ns,
* so it suppresses the common-mode noise of the core and its bias less, and
* the figure errs high.
noise v(xvco.ct) vref_step lin 1 1meg 1meg
let value = onoise_spectrum
set cm_noise_ct = "$&value"
ac lin 1 1meg 1meg
let cm_gain = mag(v(xvco.ct) / v(xvco.cm_ref))
let cm_noise = cm_gain * 0 + $cm_noise_ct
wrdata noise_cm.dat cm_noise cm_gain

* ---------------------------------------------------------------- steps
* Free run: 500 ns to settle, then cm_ref, the supply and the tail current
* each stepped and held 250 ns. 20 ps suffices, since only the frequency's
* changes are read, and the trapezoidal rule's 0.8% shortfall at that step
* scales them by as much.
alterparam hold_at = 300n
reset
option sparse
delete all
save v(xvco.tank_p) v(xvco.tank_n) v(xvco.ct)
tran 20p 1250n 300n 20p
let diff = v(xvco.tank_p) - v(xvco.tank_n)
let cm = v(xvco.ct)
wrdata noise_sense.dat diff cm

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
