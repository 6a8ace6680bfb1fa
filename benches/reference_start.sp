reference_start: cm_ref after supply ramps of 10 ns and 10 us and after en rises
* ----------------------------------------------------------------------------
* reference_start.sp        common-mode reference start-up
* ----------------------------------------------------------------------------

.param trise = 10n
.param tenable = 1p

* ---------------------------------------------------------------- supply and enable
* The dc values serve the operating point, the ramps serve the transients.
* en rises with the supply unless tenable delays it.
vsupply    supply  0       dc {vdd} pwl(0 0 {trise} {vdd})
rsupply    supply  vdd     0.5
venable    enable  0       dc {vdd} pwl(0 0 {tenable} 0 {tenable + trise} {vdd})
xenable    enable  en      0        sky130_fd_pr__res_high_po_0p35  l=11

* ---------------------------------------------------------------- reference
* hold is tied high, so the filter resistor is bypassed during every start
xreference vdd  0  en  vdd  cm_ref  clutank_reference
cwire_cm   cm_ref  0       20f

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let cm_ref_mv = v(cm_ref) * 1e3
if cm_ref_mv < 500
  echo "error: the operating point is in the zero-current state"
  quit 1
end
set cm_op = "$&cm_ref_mv"

* ---------------------------------------------------------------- 10 ns ramp
tran 2n 10u
let cm = v(cm_ref) * 1e3
let last = cm[length(cm) - 1]
set cm_fast = "$&last"

* last time cm_ref is more than 1% from its final value
let outside = abs(cm / last - 1) gt 0.01
let settle = vecmax(time * outside) * 1e9
set settle_fast = "$&settle"

* ---------------------------------------------------------------- 10 us ramp
alterparam trise = 10u
reset
tran 5n 20u
let cm = v(cm_ref) * 1e3
let last = cm[length(cm) - 1]
set cm_slow = "$&last"

* ---------------------------------------------------------------- en rising at a steady supply
* The supply settles for 5 us with en low, which also checks the power-down.
alterparam trise = 10n
alterparam tenable = 5u
reset
tran 2n 12u
let cm = v(cm_ref) * 1e3
let last = cm[length(cm) - 1]
set cm_enable = "$&last"

let before = (time gt 4.5u) and (time lt 5u)
let off_na = vecmax(abs(i(vsupply)) * before) * 1e9
let off_mv = vecmax(abs(cm) * before)
set current_off = "$&off_na"
set cm_off = "$&off_mv"

let outside = abs(cm / last - 1) gt 0.01
let settle = (vecmax(time * outside) - 5u) * 1e9
set settle_enable = "$&settle"

* ---------------------------------------------------------------- figures
let cm_ref_op_mv = $cm_op
let cm_ref_fast_mv = $cm_fast
let cm_ref_slow_mv = $cm_slow
let cm_ref_enable_mv = $cm_enable
let settle_ns = $settle_fast
let settle_enable_ns = $settle_enable
let off_current_na = $current_off
let cm_ref_off_mv = $cm_off
let ratio = min(cm_ref_fast_mv, min(cm_ref_slow_mv, cm_ref_enable_mv)) / cm_ref_op_mv
print ratio cm_ref_op_mv cm_ref_fast_mv cm_ref_slow_mv cm_ref_enable_mv
print settle_ns settle_enable_ns off_current_na cm_ref_off_mv
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
