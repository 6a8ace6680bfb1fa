tune_low: band 0, tune stepped 0.5 to 1.3 V
* ----------------------------------------------------------------------------
* tune_low.sp               band 0 tuning curve
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band = 0

xfixture  vdd  en  hold  out_p  div4  fixture
xband     b0  b1  b2  b3  b4  band_word  band={band}
xtune     tune  tune_steps
xvco      vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco

* tank noise, about sqrt(kT/C)
.ic v(xvco.tank_p)={1.0 + 25u} v(xvco.tank_n)={1.0 - 25u}

.save v(xvco.tank_p) v(xvco.tank_n) v(tune)

.control
set wr_singlescale
set wr_vecnames
* At 14 ps the trapezoidal rule reads the frequency 0.4% low, which
* post_tune.tcl puts back from the steps taken
tran 14p 750n 0 14p
let diff = v(xvco.tank_p) - v(xvco.tank_n)
let tune = v(tune)
wrdata tune_band0.dat diff tune

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
