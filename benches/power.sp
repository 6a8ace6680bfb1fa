power: band 31, tune 1.3 V, supply power with the divider running
* ----------------------------------------------------------------------------
* power.sp                  supply power at the highest band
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

.save v(vdd) i(v.xfixture.vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 10p 200n 0 10p
let supply_v = v(vdd)
let supply_i = -i(v.xfixture.vsupply)
wrdata power.dat supply_v supply_i

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
