bias_start: reference current after supply ramps of 10 ns and 10 us
* ----------------------------------------------------------------------------
* bias_start.sp             reference start-up from a supply ramp
* ----------------------------------------------------------------------------

.param trise = 10n

* ---------------------------------------------------------------- supply and enable
* The dc value serves the operating point, the ramp serves the transients
vsupply    supply  0       dc {vdd} pwl(0 0 {trise} {vdd})
rsupply    supply  vdd     0.5
xenable    vdd     en      0        sky130_fd_pr__res_high_po_0p35  l=11

* ---------------------------------------------------------------- reference
* hold follows en, as in the search that follows every power-up. With hold
* low the filter's timer opens the filter during a 10 us ramp, and the
* sinks then need tens of microseconds to reach their bias.
xbias      vdd  0  en  en  bias_p  vbp  sink_bias  clutank_bias
cwire_bp   bias_p  0       20f

* ---------------------------------------------------------------- core tail and its load
* The tail's three parallel devices, each with a third of the core's load,
* so the drains sit near 1.6 V at typical as the core's do
vtail      vdd     tail_s  0
xtail_a    drain_a  bias_p  tail_s   vdd  sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58
xtail_b    drain_b  bias_p  tail_s   vdd  sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58
xtail_c    drain_c  bias_p  tail_s   vdd  sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58
xload_a    drain_a  0       0        sky130_fd_pr__res_high_po_5p73  l=37
xload_b    drain_b  0       0        sky130_fd_pr__res_high_po_5p73  l=37
xload_c    drain_c  0       0        sky130_fd_pr__res_high_po_5p73  l=37

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
save @m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id] i(vtail)
op
let reference = abs(@m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
if reference < 1
  echo "error: the operating point is in the zero-current state"
  quit 1
end
let tail = i(vtail) * 1e3
set reference_op = "$&reference"
set tail_op = "$&tail"

* ---------------------------------------------------------------- 10 ns ramp
tran 1n 5u
let reference = abs(@m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let last = reference[length(reference) - 1]
set reference_fast = "$&last"

* last time the tail current is more than 2% from its final value
let tail = i(vtail)
let outside = abs(tail / tail[length(tail) - 1] - 1) gt 0.02
let settle = vecmax(time * outside) * 1e9
set settle_fast = "$&settle"

* ---------------------------------------------------------------- 10 us ramp
* reset drops the save list, so it is given again
alterparam trise = 10u
reset
save @m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 15u
let reference = abs(@m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let last = reference[length(reference) - 1]
set reference_slow = "$&last"

* ---------------------------------------------------------------- figures
let ref_op_ua = $reference_op
let ref_fast_ua = $reference_fast
let ref_slow_ua = $reference_slow
let tail_op_ma = $tail_op
let settle_ns = $settle_fast
let current_ratio = min(ref_fast_ua, ref_slow_ua) / ref_op_ua
print current_ratio ref_op_ua ref_fast_ua ref_slow_ua tail_op_ma settle_ns

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
