noise_check: 1 MHz injection into the bias in lock, band 20
* ----------------------------------------------------------------------------
* noise_check.sp            frequency modulation by the bias block
* ----------------------------------------------------------------------------
* Outside CI. A 1 MHz current into the beta multiplier's nfet diode, whose
* device is the noisiest of the bias block, reaches the frequency by every
* path at once. make noise-check compares the modulation with the sum that
* the noise bench builds from its paths.

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band = 20

* ---------------------------------------------------------------- oscillator
* hold falls at 300 ns, as done does, so cm_ref is filtered as in lock
xfixture   vdd  en  hold  out_p  div4  fixture  hold_fall=300n
xband      b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* start-up kick, about 0.5 mV across the tank
ikick      xvco.tank_n  xvco.tank_p  pulse(0 10u 10p 10p 10p 80p)

* ---------------------------------------------------------------- injection
* 1 uA at 1 MHz from 500 ns, two periods. The diode's 17 kohm turns it
* into about 17 mV, still small against its 0.83 V.
iinject    0  xvco.xbias.bias_n  sin(0 1u 1meg 500n)

* mean of the PMOS gates, as in the noise bench
egate_p    gate_half  0          xvco.xcore.xgm_pgate_p  0  0.5
egate_n    gate_cm    gate_half  xvco.xcore.xgm_pgate_n  0  0.5

.save v(xvco.tank_p) v(xvco.tank_n) v(xvco.ct) v(xvco.bias_p) v(gate_cm)

.control
set wr_singlescale
set wr_vecnames

* 10 ps, since only the frequency's changes are read. The record runs past
* 2500 ns so that the last cycle's frequency lies beyond the window.
tran 10p 2520n 400n 10p
let diff = v(xvco.tank_p) - v(xvco.tank_n)
let cm = v(xvco.ct)
let bias_p = v(xvco.bias_p)
let gate = v(gate_cm)
wrdata noise_check.dat diff cm bias_p gate

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
