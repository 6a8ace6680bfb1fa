startup: bands 0 and 31 from the rising edge of en
* ----------------------------------------------------------------------------
* startup.sp                amplitude and settling from enable
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param band = 0

* en rises 2 ns in, so the operating point is the powered-down state
xfixture   vdd  en  hold  out_p  div4  fixture  en_delay=2n  hold_level=1
xband      b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco

* tune clamped at mid-rail, as during the band search
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* Thermal noise of the tank's 460 ohm, sampled every 50 ps (seeded). It
* holds the tank near sqrt(kT/C), about 50 uV, while the core is off, so
* growth starts from noise and never from a larger kick.
inoise     xvco.tank_p  xvco.tank_n  dc 0 trrandom(2 50p 0 0.6u 0)

* ---------------------------------------------------------------- common-mode sense
* The centre tap carries the tank's ripple at twice its frequency. A copy
* of it through two 2.5 ns poles leaves under 0.1 mV of it.
ecopy      cm_copy    0  xvco.ct  0  1
rlow_a     cm_copy    cm_low_a  2.5k
clow_a     cm_low_a   0         1p
rlow_b     cm_low_a   cm_low    2.5k
clow_b     cm_low     0         1p

* ---------------------------------------------------------------- sense devices
* Copies of one third of the tail and of one pair device see the core's own
* node voltages through ideal buffers, so the margins need no probe inside a
* device, which an extracted core does not keep. Inner nets of the drawn
* core carry their extracted names (xgm_top for the schematic's xgm.top).
etop       top_copy    0  xvco.xcore.xgm_top      0  1
egate      gate_copy   0  xvco.xcore.xgm_pgate_p  0  1
etank      tank_copy   0  xvco.tank_p             0  1
xtail_s    top_copy  xvco.bias_p  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58
xpair_s    tank_copy  gate_copy  top_copy  vdd  sky130_fd_pr__pfet_01v8_lvt
+          w=200  l=0.35  nf=40
+          ad=29  as=30.45  pd=211.6  ps=222.18

.save v(xvco.tank_p) v(xvco.tank_n) v(en) v(vdd) v(xvco.xcore.xgm_top)
.save v(xvco.xcore.xgm_pgate_p) v(xvco.xcore.xgm_pgate_n) v(xvco.vbp)
.save v(cm_low) v(xvco.cm_ref) v(xvco.cm_gate)
.save @m.xtail_s.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xtail_s.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xpair_s.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
set wr_singlescale
set wr_vecnames
foreach code 0 31
  alterparam band = $code
  reset
  tran 10p 500n 0 10p
  let diff = v(xvco.tank_p) - v(xvco.tank_n)
  let cm = (v(xvco.tank_p) + v(xvco.tank_n)) / 2
  let core_i = 3 * abs(@m.xtail_s.msky130_fd_pr__pfet_01v8_lvt[id])
  let tail_vsd = v(vdd) - v(xvco.xcore.xgm_top)
  let tail_vdsat = abs(@m.xtail_s.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_vsd = v(xvco.xcore.xgm_top) - v(xvco.tank_p)
  let pair_vdsat = abs(@m.xpair_s.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let gate_p = v(xvco.xcore.xgm_pgate_p)
  let gate_n = v(xvco.xcore.xgm_pgate_n)
  let vbp = v(xvco.vbp)
  let en = v(en)
  let cm_low = v(cm_low)
  let cm_ref = v(xvco.cm_ref)
  let cm_gate = v(xvco.cm_gate)
  wrdata startup_band{$code}.dat diff cm core_i tail_vsd tail_vdsat pair_vsd pair_vdsat gate_p gate_n vbp en cm_low cm_ref cm_gate
end

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
