* ----------------------------------------------------------------------------
* clutank_vco.spice         oscillator top level
* ----------------------------------------------------------------------------

.subckt clutank_vco vdd vss en hold tune band0 band1 band2 band3 band4 out_p out_n div4

* bias and core
xbias      vdd  vss  en  hold  bias_p  vbp  sink_bias  clutank_bias
xcore      vdd  vss  bias_p  vbp  cm_gate  tune  band0  band1  band2  band3  band4  tank_p  tank_n  clutank_core

* The inductor is the one ideal element and sits outside the drawn core
xinductor  tank_p  tank_n  ct  clutank_inductor

* common-mode loop, sensed at the inductor's centre tap
xreference vdd  vss  en  hold  cm_ref  clutank_reference
xcm_amp    vdd  vss  en  sink_bias  cm_ref  ct  cm_gate  clutank_cm_amp

* buffers, one per tank side
xbuffer_p  vdd  vss  tank_p  out_p  clutank_buffer
xbuffer_n  vdd  vss  tank_n  out_n  clutank_buffer

* counter clock
xdivider   vdd  vss  out_n  div4  clutank_divider

* routing to the buffers, the divider and the loop
cwire_op   out_p   vss  10f
cwire_on   out_n   vss  10f
cwire_d4   div4    vss  5f
cwire_bp   bias_p  vss  20f
cwire_sb   sink_bias vss  20f
cwire_ref  cm_ref  vss  20f
cwire_ct   ct      vss  30f
cwire_cmg  cm_gate vss  30f

.ends clutank_vco
