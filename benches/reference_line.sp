reference_line: cm_ref value, supply sensitivity, filtered noise and hold step
* ----------------------------------------------------------------------------
* reference_line.sp         common-mode reference at its operating point
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply, enable and hold
* The ac unit on the supply serves as the input of the noise analysis.
* en is tied to vdd so that it follows the supply sweep. hold is low at
* the operating point, and in the transient it is high until 2 us.
vsupply    vdd     0       dc {vdd} ac 1
vhold      hold    0       dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

* ---------------------------------------------------------------- reference
xreference vdd  0  vdd  hold  cm_ref  clutank_reference
cwire_cm   cm_ref  0       20f

* target line, 1.03 V at 27 C rising 1.6 mV/K
btarget    target  0       v = 1.03 + 1.6m * (temper - 27)

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let cm_ref_mv = v(cm_ref) * 1e3
if cm_ref_mv < 500
  echo "error: the operating point is in the zero-current state"
  quit 1
end
let supply_ua = -i(vsupply) * 1e6
let target_mv = v(target) * 1e3
set cm_op = "$&cm_ref_mv"
set target = "$&target_mv"
set supply_op = "$&supply_ua"

* ---------------------------------------------------------------- supply sensitivity
dc vsupply 1.62 1.98 0.36
let cm = v(cm_ref) * 1e3
let low = cm[0]
let high = cm[1]
set cm_low = "$&low"
set cm_high = "$&high"

* ---------------------------------------------------------------- filter corner
ac dec 20 100 10meg
let attenuation = vdb(cm_ref) - vdb(xreference.drive)
meas ac filter_corner_hz when attenuation = -3

* ---------------------------------------------------------------- noise at 1 MHz
* The sweep holds 1 MHz as a point, so the spectrum is read there directly.
noise v(cm_ref) vsupply dec 10 1k 10meg
setplot noise1
let at_point = abs(frequency / 1e6 - 1) lt 1e-6
let density = vecmax(onoise_spectrum * at_point) * 1e9
set noise_filtered = "$&density"

noise v(xreference.raw) vsupply dec 10 1k 10meg
setplot noise3
let at_point = abs(frequency / 1e6 - 1) lt 1e-6
let density = vecmax(onoise_spectrum * at_point) * 1e9
set noise_raw = "$&density"

* ---------------------------------------------------------------- hold step
* The step is read 300 ns after hold falls, long before the filter's own
* time constant of about 35 us drains it back into raw.
tran 1n 2.3u 1.5u
meas tran cm_ref_held_v find v(cm_ref) at=1.99u
meas tran cm_ref_released_v find v(cm_ref) at=2.3u
let step = abs(cm_ref_released_v - cm_ref_held_v) * 1e3
set hold_step = "$&step"

* ---------------------------------------------------------------- figures
let cm_ref_mv = $cm_op
let supply_ua = $supply_op
let cm_ref_162_mv = $cm_low
let cm_ref_198_mv = $cm_high
let supply_mv_per_v = (cm_ref_198_mv - cm_ref_162_mv) / 0.36
let target_mv = $target
let line_error_mv = max(abs(cm_ref_mv - target_mv), max(abs(cm_ref_162_mv - target_mv), abs(cm_ref_198_mv - target_mv)))
let noise_1mhz_nv = $noise_filtered
let noise_raw_1mhz_nv = $noise_raw
let hold_step_mv = $hold_step
print line_error_mv cm_ref_mv target_mv cm_ref_162_mv cm_ref_198_mv supply_mv_per_v supply_ua
print noise_1mhz_nv noise_raw_1mhz_nv hold_step_mv
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
