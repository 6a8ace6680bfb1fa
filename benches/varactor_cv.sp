varactor_cv: small- and large-signal C-V of the varactor pair
* ----------------------------------------------------------------------------
* varactor_cv.sp            varactor capacitance against tune
* ----------------------------------------------------------------------------
* The tank nodes sit at the oscillator's common mode. The large-signal
* capacitance is the fundamental current over omega times the swing, at the
* oscillator's amplitude per side. Step k is a tune of 0.3 + 0.2 k V.

.param cm = 0.75 swing = 0.45 f0 = 2.45g vtune = 0.9

vtune     tune  0  {vtune}
vp        tank_p  0  dc {cm} ac 0.5 sin({cm} {swing} {f0})
vn        tank_n  0  dc {cm} ac -0.5 sin({cm} {-swing} {f0})
xvaractor tank_p  tank_n  tune  clutank_varactor

.control
foreach step 1 2 3 4 5
  let level = 0.3 + 0.2 * $step
  alter vtune dc = $&level
  ac lin 1 2.45g 2.45g
  let w = 2 * pi * 2.45e9
  let c_small = -1e15 * imag(i(vp)) / (w * 0.5)
  echo "c_small_ff_$step = $&c_small"
  tran 2p 2.04n 0 2p
  let w = 2 * pi * 2.45e9
  let period = 1 / 2.45e9
  let weighted = -i(vp) * cos(w * time)
  meas tran charge integ weighted from=0.408163n to=2.040816n
  let c_large = 1e15 * 2 * charge / (4 * period) / (w * 0.45)
  echo "c_large_ff_$step = $&c_large"
end
.endc

.end
