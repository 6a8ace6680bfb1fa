startup: bands 0 and 31 from the rising edge of en
* ----------------------------------------------------------------------------
* startup.sp                amplitude and settling from enable
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_bank.spice
.include $ROOT/spice/clutank_core.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band = 0

xfixture   vdd  en  out_p  div4  fixture  en_delay=2n
xband      b0  b1  b2  b3  b4  band_word  band={band}

* tune clamped at mid-rail, as during the band search
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* clutank_vco, flattened here so that the tank noise source can reach the
* tank; keep it equal to spice/clutank_vco.spice
xbias      vdd  0  en  bias_p  clutank_bias
xcore      vdd  0  bias_p  tune  b0  b1  b2  b3  b4  tank_p  tank_n  clutank_core
xinductor  tank_p  tank_n  clutank_inductor
xbuffer_p  vdd  0  tank_p  out_p  clutank_buffer
xbuffer_n  vdd  0  tank_n  out_n  clutank_buffer
xdivider   vdd  0  out_n  div4  clutank_divider
cwire_op   out_p   0  10f
cwire_on   out_n   0  10f
cwire_d4   div4    0  5f
cwire_bp   bias_p  0  20f

* Thermal noise of the tank's 460 ohm, sampled every 50 ps (seeded). It
* holds the tank near sqrt(kT/C), about 50 uV, while the core is off, so
* growth starts from noise and never from a larger kick.
inoise     tank_p  tank_n  dc 0 trrandom(2 50p 0 0.6u 0)

.save v(tank_p) v(tank_n) v(en) v(vdd) v(xcore.xgm.top)
.save @m.xcore.xgm.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xcore.xgm.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
set wr_singlescale
set wr_vecnames
foreach code 0 31
  alterparam band = $code
  reset
  tran 10p 500n 0 10p
  let diff = v(tank_p) - v(tank_n)
  let cm = (v(tank_p) + v(tank_n)) / 2
  let core_i = abs(@m.xcore.xgm.xtail.msky130_fd_pr__pfet_01v8_lvt[id])
  let tail_vsd = v(vdd) - v(xcore.xgm.top)
  let tail_vdsat = abs(@m.xcore.xgm.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let en = v(en)
  wrdata startup_band{$code}.dat diff cm core_i tail_vsd en tail_vdsat
end
.endc

.end
