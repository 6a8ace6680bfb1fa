* ----------------------------------------------------------------------------
* model_drive.spice         core under a large differential drive
* ----------------------------------------------------------------------------
* A floating source forces the tank's differential voltage, while the core's
* own bias and a common-mode servo set the common mode. The fundamental of
* its current gives the core's conductance and capacitance at that swing.
* The drive is an ideal source because it stands for the tank's own
* voltage, not for a driver.
*
* The swing shifts vbp and the PMOS gates through the gate resistors with a
* time constant of 100 to 190 ns, which moves the tank's capacitance by
* about 1%. tcl/tables.tcl takes the settled capacitance from three windows
* at 60, 120 and 180 ns, as the shift follows one exponential by then. With
* the sinks' filter and the replica's 7.2 kohm, the servo and the
* capacitance still moved at 30 to 45 ns at some mismatch samples. The
* tune stays at the grid point nearest vdd/2, because the units and the
* fixed part do not depend on it and the varactor is taken alone
* (model_varactor.spice).

.param amplitude = 0.8  frequency = 2.45g  band = 0  middle_tune = 0.9

* supply, enable and bias
vsupply   vdd       0         {vdd}
ven       en        0         {vdd}
xbias     vdd  0  en  hold  bias_p  vbp  sink_bias  clutank_bias

* band word through 1 kohm
vb0       b0_src    0         {vdd * (band % 2)}
vb1       b1_src    0         {vdd * (floor(band / 2) % 2)}
vb2       b2_src    0         {vdd * (floor(band / 4) % 2)}
vb3       b3_src    0         {vdd * (floor(band / 8) % 2)}
vb4       b4_src    0         {vdd * (floor(band / 16) % 2)}
rb0       b0_src    b0        1k
rb1       b1_src    b1        1k
rb2       b2_src    b2        1k
rb3       b3_src    b3        1k
rb4       b4_src    b4        1k

vtune     tune_src  0         {middle_tune}
rtune     tune_src  tune      50

xcore     vdd  0  bias_p  vbp  cm_gate  tune  b0  b1  b2  b3  b4  tank_p  tank_n  clutank_core

* Common-mode loop. hold is high, so cm_ref follows the reference without
* its filter. The copies of the tank nodes stand for the inductor's centre
* tap, which the drive replaces, and load the tank with nothing.
*
* An ideal transconductor into 1 pF stands in for clutank_cm_amp and holds
* ct on cm_ref, the loop's settled state less the amplifier's offset. The
* amplifier starts at its rail and settles over about 150 ns, longer than
* the bias shift's windows allow. 3 mS into 1 pF settles the common mode
* within 15 ns from the resting point, where cm_gate can sit at its upper
* clamp, and the 4.9 GHz ripple on ct reaches cm_gate 10 times smaller.
* With 1 mS one mismatch sample was still settling at the first window
* (run M6). 330 kohm gives a DC gain of 1000, as the amplifier has a finite
* one, so the operating point has a solution: with none, cm_gate had no DC
* path, and at one sample the failed operating point left it at 3 kV
* (run M5). The diodes hold cm_gate within about half a volt of the rails.
vhold     hold      0         {vdd}
xreference vdd  0  en  hold  cm_ref  clutank_reference
etap_p    tap_p     0         tank_p  0  1
etap_n    tap_n     0         tank_n  0  1
rtap_p    tap_p     ct        1.6
rtap_n    tap_n     ct        1.6
gservo    0         cm_gate   ct  cm_ref  3m
cservo    cm_gate   0         1p
rservo    cm_gate   0         330k
dservo_hi cm_gate   vdd       servo_clamp
dservo_lo 0         cm_gate   servo_clamp
.model servo_clamp d

* Tank loads: the buffers as in clutank_vco, each loaded by its wire and by
* 16 fF for a divider's clock input. A running divider doubles the run time
* and reaches the tank only through two inverters.
xbuffer_p   vdd  0  tank_p  out_p  clutank_buffer
xbuffer_n   vdd  0  tank_n  out_n  clutank_buffer
cwire_op    out_p  0  10f
cwire_on    out_n  0  10f
cinput_p    out_p  0  16f
cinput_n    out_n  0  16f

* tank voltage
vdrive    tank_p    tank_n    sin(0 {amplitude} {frequency})
