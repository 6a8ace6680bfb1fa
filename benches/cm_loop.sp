cm_loop: common-mode loop steps with the core oscillating, bands 0 and 31
* ----------------------------------------------------------------------------
* cm_loop.sp                common-mode loop step responses
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band = 0
.param settle = 500n  window = 250n
.param reference_step = 1.0  source_step = 100u

* en high from the first point. hold falls at 300 ns, as at the end of the
* search, so cm_ref is filtered as in lock for both steps.
xfixture   vdd  en  hold  out_p  div4  fixture  hold_fall=300n
xband      b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco

* tune clamped at mid-rail
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* ---------------------------------------------------------------- steps
* A logic step through 0.5 pF lifts the filtered cm_ref by charge sharing,
* about 20 mV. Its filter's corner is far below the loop's bandwidth, so
* the step holds for the whole window.
vref_step  ref_src   0  pwl(0 0 {settle} 0 {settle + 1n} {reference_step})
rref_step  ref_src   ref_inject  1k
cref_step  ref_inject  xvco.cm_ref  0.5p

* current drawn from the joined NMOS sources, about 5% of the tail
isource    xvco.xcore.xgm_source  0  pwl(0 0 {settle + window} 0 {settle + window + 1n} {source_step})

* ---------------------------------------------------------------- common-mode sense
* The centre tap carries the tank's ripple at twice its frequency. A copy
* of it through two 2.5 ns poles leaves under 0.1 mV of it.
ecopy      cm_copy    0  xvco.ct  0  1
rlow_a     cm_copy    cm_low_a  2.5k
clow_a     cm_low_a   0         1p
rlow_b     cm_low_a   cm_low    2.5k
clow_b     cm_low     0         1p

* tank noise, about sqrt(kT/C)
.ic v(xvco.tank_p)={1.0 + 25u} v(xvco.tank_n)={1.0 - 25u}

.save v(cm_low) v(xvco.cm_ref) v(xvco.cm_gate) v(xvco.tank_p) v(xvco.tank_n)

.control
set wr_singlescale
set wr_vecnames
foreach code 0 31
  alterparam band = $code
  reset
  * 20 ps: the figures are the centre tap's mean and the loop's settling,
  * which the trapezoidal rule's 0.8% shortfall in frequency leaves alone
  tran 20p 1000n 0 20p
  let cm = v(cm_low)
  let cm_ref = v(xvco.cm_ref)
  let cm_gate = v(xvco.cm_gate)
  let diff = v(xvco.tank_p) - v(xvco.tank_n)
  wrdata cm_loop_band{$code}.dat cm cm_ref cm_gate diff
end

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
