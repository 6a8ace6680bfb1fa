bias_cycle: reference current after en falls, stays low 300 ns and rises again
* ----------------------------------------------------------------------------
* bias_cycle.sp             tail reference through a power-down at a steady supply
* ----------------------------------------------------------------------------

.param tfall = 200n
.param toff = 300n
.param tedge = 0.2n

* ---------------------------------------------------------------- supply and enable
* The run starts from the operating point, bias settled and in lock (hold
* low). en falls with a 0.2 ns edge through 100 ohm, as from a logic
* driver, and rises again 300 ns later. hold rises 60 ns after en, on
* the logic's third reference edge, and stays high through the search.
vsupply    vdd     0       dc {vdd}
venable    enable  0       dc {vdd} pwl(0 {vdd} {tfall} {vdd} {tfall + tedge} 0
+          {tfall + toff} 0 {tfall + toff + tedge} {vdd})
renable    enable  en      100
vhold      hold    0       dc 0 pwl(0 0 {tfall + toff + 60n} 0 {tfall + toff + 60n + tedge} {vdd})

* ---------------------------------------------------------------- reference
xbias      vdd  0  en  hold  bias_p  vbp  sink_bias  clutank_bias
cwire_bp   bias_p     0  20f
cwire_sb   sink_bias  0  20f

* ---------------------------------------------------------------- core tail and its load
* The tail's three parallel devices, each with a third of the core's load,
* as in bias_start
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

* ---------------------------------------------------------------- other loads
* vbp feeds each pair gate through 6.5 kohm, with its 3.65 pF coupling
* capacitor and about 0.6 pF of gate behind it
rpair_p    vbp     pgate_p  6.5k
rpair_n    vbp     pgate_n  6.5k
cpair_p    pgate_p 0        4.25p
cpair_n    pgate_n 0        4.25p

* the common-mode amplifier's tail on sink_bias, in saturation
xamp_tail  vdd     sink_bias  0      0    sky130_fd_pr__nfet_01v8
+          w=35  l=2  nf=7
+          ad=5.8  as=5.8  pd=42.32  ps=42.32

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
save @m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id] v(xbias.nsrc2)
op
let reference = abs(@m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
if reference < 1
  echo "error: the operating point is in the zero-current state"
  quit 1
end
set reference_op = "$&reference"

* ---------------------------------------------------------------- power-down and back
* At most 10 ps a step, as the oscillator's benches and a synthesizer's
* run take it; a 1 ns step stepped over the dip that stopped them. A run
* that stops short of its end fails: the reference after the power-down
* is then never shown.
tran 10p 2.5u 0 10p
let tend = time[length(time) - 1]
if tend < 2.499u
  let tend_ns = tend * 1e9
  echo "error: the transient stopped at $&tend_ns ns of 2500"
  quit 1
end

let reference = abs(@m.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let last = reference[length(reference) - 1]
set reference_back = "$&last"

* the deepest dip of the beta multiplier's resistor node below vss
let dip = vecmin(v(xbias.nsrc2)) * 1e3
set nsrc2_dip = "$&dip"

* current while en is low, from 100 ns after its fall
let off = (time gt 300n) and (time lt 500n)
let off_ua = vecmax(reference * off)
set reference_off = "$&off_ua"

* ---------------------------------------------------------------- figures
let ref_op_ua = $reference_op
let ref_back_ua = $reference_back
let ref_off_ua = $reference_off
let nsrc2_min_mv = $nsrc2_dip
let current_ratio = ref_back_ua / ref_op_ua
print current_ratio ref_op_ua ref_back_ua ref_off_ua nsrc2_min_mv

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
