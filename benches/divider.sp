divider: band 31, tune 1.3 V, divide-by-4 edges
* ----------------------------------------------------------------------------
* divider.sp                counter clock at the highest band
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xfixture  vdd  en  hold  out_p  div4  fixture
xband     b0  b1  b2  b3  b4  band_word  band=31
xvco      vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco

* tune at the top of the window
vtune     tune_src  0  1.3
rtune     tune_src  tune  500
ctune     tune      0     10p

* tank noise, about sqrt(kT/C)
.ic v(xvco.tank_p)={1.0 + 25u} v(xvco.tank_n)={1.0 - 25u}

.save v(out_n) v(div4)

.control
set wr_singlescale
set wr_vecnames
* 5 ps holds the trapezoidal rule's frequency error near 0.05%
tran 5p 300n 0 5p
let in = v(out_n)
let div4 = v(div4)
wrdata divider.dat in div4

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
