varactor_cv: large-signal C-V of the varactor pair over common mode and swing
* ----------------------------------------------------------------------------
* varactor_cv.sp            varactor capacitance against tune
* ----------------------------------------------------------------------------
* The tank nodes are driven at a common mode cm with a swing per side. The
* large-signal capacitance is the fundamental current over omega times the
* swing. The names give cm and the swing in units of 10 mV. Step k is a tune of 0.3 + 0.2 k V, and step_ratio (largest over
* smallest of the four capacitance steps) stands in for the rows' tuning-
* gain ratio. A step that does not lower the capacitance prints a ratio of
* -1 for that point.

.param cm = 1.0 swing = 0.4 f0 = 2.45g vtune = 0.9
.csparam supply = {vdd}

vtune     tune  0  {vtune}
vp        tank_p  0  dc {cm} sin({cm} {swing} {f0})
vn        tank_n  0  dc {cm} sin({cm} {-swing} {f0})
xvaractor tank_p  tank_n  tune  clutank_varactor

.control
echo "supply_v = $&supply"
let w = 2 * pi * 2.45e9
let period = 1 / 2.45e9
* common mode and swing per side in units of 10 mV
foreach amplitude 30 40 50
  foreach level 85 90 95 100 105 110 115
    let cm_level = $level / 100
    let swing_level = $amplitude / 100
    alterparam cm = $&cm_level
    alterparam swing = $&swing_level
    foreach step 1 2 3 4 5
      let tune_level = 0.3 + 0.2 * $step
      alterparam vtune = $&tune_level
      reset
      tran 2p 2.04n 0 2p
      let weighted = -i(vp) * cos(w * time)
      meas tran charge integ weighted from=0.408163n to=2.040816n
      let c_large = 1e15 * 2 * charge / (4 * period) / (w * swing_level)
      set c_$step = "$&c_large"
      destroy
    end

    let step_1 = $c_1 - $c_2
    let step_2 = $c_2 - $c_3
    let step_3 = $c_3 - $c_4
    let step_4 = $c_4 - $c_5
    let step_min = min(min(step_1, step_2), min(step_3, step_4))
    let step_max = max(max(step_1, step_2), max(step_3, step_4))
    let ratio = -1
    if step_min > 0
      let ratio = step_max / step_min
    end
    echo "step_ratio_cm{$level}_swing{$amplitude} = $&ratio"
  end
end

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
