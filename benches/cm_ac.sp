cm_ac: common-mode loop gain at the operating point, bands 0 and 31
* ----------------------------------------------------------------------------
* cm_ac.sp                  common-mode loop gain by .ac
* ----------------------------------------------------------------------------
* The loop is opened between the centre tap and the amplifier's input by a
* large inductor, which closes it at DC, and driven there through a large
* capacitor. The core does not oscillate at its operating point, so its
* common-mode impedance differs from the running core's. The cm_loop
* bench's steps are the figure of record, and this gain is a cross-check.

.include $ROOT/benches/fixture.spice

.param band = 0

* ---------------------------------------------------------------- supply and controls
vsupply    vdd      0   {vdd}
ven        en       0   {vdd}
vhold      hold     0   0
xband      b0  b1  b2  b3  b4  band_word  band={band}
vtune      tune_src 0   {vdd / 2}
rtune      tune_src tune  500
ctune      tune     0   10p

* ---------------------------------------------------------------- oscillator blocks
* as in clutank_vco, with the loop open at the amplifier's input
xbias      vdd  0  en  hold  bias_p  vbp  sink_bias  clutank_bias
xcore      vdd  0  bias_p  vbp  cm_gate  tune  b0  b1  b2  b3  b4  tank_p  tank_n  clutank_core
xinductor  tank_p  tank_n  ct  clutank_inductor
xreference vdd  0  en  hold  cm_ref  clutank_reference
xcm_amp    vdd  0  en  sink_bias  cm_ref  sense  cm_gate  clutank_cm_amp
xbuffer_p  vdd  0  tank_p  out_p  clutank_buffer
xbuffer_n  vdd  0  tank_n  out_n  clutank_buffer
cwire_op   out_p   0  10f
cwire_on   out_n   0  10f
cwire_bp   bias_p  0  20f
cwire_sb   sink_bias 0  20f
cwire_ref  cm_ref  0  20f
cwire_ct   ct      0  30f
cwire_cmg  cm_gate 0  30f

* ---------------------------------------------------------------- loop break
lbreak     ct       sense  1g
cinject    drive    sense  1
vinject    drive    0      dc 0 ac 1

.control
set num_threads=1
foreach code 0 31
  alterparam band = $code
  reset
  op
  let gate = v(cm_gate)
  set gate_{$code} = "$&gate"

  * the 81st point of 20 a decade from 10 kHz is 1 MHz
  ac dec 20 10k 1g
  let gain = db(v(ct) / v(sense))
  let phase = 180 / pi * cph(-v(ct) / v(sense))
  let gain_1mhz = gain[40]
  let phase_1mhz = phase[40]
  set gain_{$code} = "$&gain_1mhz"
  set phase_{$code} = "$&phase_1mhz"
end

* Loop gain and its phase margin-like figure at 1 MHz, and cm_gate at the
* operating point. A gain below 0 dB at 1 MHz puts the crossover lower.
let cm_gate_v_band0 = $gate_0
let cm_gate_v_band31 = $gate_31
let gain_1mhz_db_band0 = $gain_0
let gain_1mhz_db_band31 = $gain_31
let phase_1mhz_deg_band0 = $phase_0
let phase_1mhz_deg_band31 = $phase_31
print cm_gate_v_band0 cm_gate_v_band31 gain_1mhz_db_band0 gain_1mhz_db_band31 phase_1mhz_deg_band0 phase_1mhz_deg_band31

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
