cm_amp: common-mode amplifier gain, bandwidth, noise and preset
* ----------------------------------------------------------------------------
* cm_amp.sp                 common-mode amplifier on its cm device load
* ----------------------------------------------------------------------------
* The servo holds cm_gate at the preset's target at DC and opens above a
* fraction of a hertz, so .ac and .noise see the open loop at the level that
* the closed loop settles to. The plant's own gain is left out.

.param enable = {vdd}
.param servo  = 1
.param goal   = 0.95

* ---------------------------------------------------------------- supply and enable
vsupply    vdd     0        {vdd}
vamp       vdd     vdd_amp  0
venable    en      0        {enable}
vhold      hold    0        0

* ---------------------------------------------------------------- reference
xbias      vdd  0  en  hold  bias_p  vbp  sink_bias  clutank_bias
cwire_bp   bias_p  0        20f
bref       cm_ref  0        v = 1.03 + 0.0016 * (temper - 27)

* ---------------------------------------------------------------- amplifier and its load
xdut       vdd_amp  0  en  sink_bias  cm_ref  cm_sense  cm_gate  clutank_cm_amp
xcm        source  cm_gate  0  0  sky130_fd_pr__nfet_01v8
+          w=60  l=0.5  nf=12
+          ad=8.7  as=10.15  pd=63.48  ps=74.06
xsource_a  source  0        0     sky130_fd_pr__res_high_po_2p85  l=5
xsource_b  source  0        0     sky130_fd_pr__res_high_po_2p85  l=5
itail      0       source   2.3m

* ---------------------------------------------------------------- servo
ecopy      gate_copy  0     cm_gate  0  1
lservo     gate_copy  gate_slow  1g
rservo     gate_slow  0     1
bservo     sense_dc   0     v = v(cm_ref) - {servo} * (v(gate_slow) - {goal})
vinput     cm_sense   sense_dc  dc 0 ac 1

* ---------------------------------------------------------------- preset target
* A copy of xcm and its resistors at 0.2 V on the drain, for the gate voltage
* at which they conduct 1/90 S together
vtarget_d  target_d  0      0.2
vtarget_g  target_g  0      0.9
xtarget    target_d  target_g  0  0  sky130_fd_pr__nfet_01v8
+          w=60  l=0.5  nf=12
+          ad=8.7  as=10.15  pd=63.48  ps=74.06
vtarget_r  target_r  0      0.2
xtarget_a  target_r  0      0     sky130_fd_pr__res_high_po_2p85  l=5
xtarget_b  target_r  0      0     sky130_fd_pr__res_high_po_2p85  l=5

.control
set num_threads=1

* ---------------------------------------------------------------- preset target
dc vtarget_g 0.5 1.6 0.002
let conductance = -(i(vtarget_d) + i(vtarget_r)) / 0.2 - 1 / 90
meas dc target when conductance = 0
set target_value = "$&target"

* ---------------------------------------------------------------- operating point
alterparam goal = $target_value
reset
op
let tail_ua = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
if tail_ua < 1
  echo "error: the operating point is in the zero-current state"
  quit 1
end
let supply_ua = i(vamp) * 1e6
let output_v = v(cm_gate)
set supply_value = "$&supply_ua"

* ---------------------------------------------------------------- open loop
ac dec 20 1 1g
let gain = db(v(cm_gate))
let phase = 180 / pi * cph(v(cm_gate))
meas ac gain_db find gain at = 10
meas ac ugf when gain = 0
meas ac phase_ugf find phase when gain = 0
let ugf_mhz = ugf / 1e6
let phase_margin_deg = 180 + phase_ugf
set gain_value = "$&gain_db"
set ugf_value = "$&ugf_mhz"
set pm_value = "$&phase_margin_deg"

* ---------------------------------------------------------------- input noise
* the 31st point of 10 a decade from 1 kHz is 1 MHz
noise v(cm_gate) vinput dec 10 1k 10meg
setplot noise1
let density = inoise_spectrum * 1e9
let noise_value = density[30]
set noise_value = "$&noise_value"

* ---------------------------------------------------------------- output range
* Open servo, cm_sense swept across the balance. The range is where the
* small-signal gain stays at 40 dB or more.
alterparam servo = 0
reset
dc vinput -0.03 0.03 0.0002
let slope = deriv(v(cm_gate))
let high_gain = slope ge 100
let out_max_v = vecmax(v(cm_gate) * high_gain)
let out_min_v = -vecmax(-v(cm_gate) * high_gain - 9 * (1 - high_gain))
set out_max_value = "$&out_max_v"
set out_min_value = "$&out_min_v"

* ---------------------------------------------------------------- preset
alterparam enable = 0
reset
op
let preset_v = v(cm_gate)
let off_ua = i(vamp) * 1e6
set preset_value = "$&preset_v"
set off_value = "$&off_ua"

* ---------------------------------------------------------------- figures
let gain_db = $gain_value
let ugf_mhz = $ugf_value
let phase_margin_deg = $pm_value
let noise_nv = $noise_value
let supply_ua = $supply_value
let out_min_v = $out_min_value
let out_max_v = $out_max_value
let preset_v = $preset_value
let target_v = $target_value
let preset_error_mv = (preset_v - target_v) * 1000
let off_ua = $off_value
print gain_db ugf_mhz phase_margin_deg noise_nv supply_ua out_min_v out_max_v preset_v target_v preset_error_mv off_ua

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
