* ----------------------------------------------------------------------------
* model_drive.spice         core under a large differential drive
* ----------------------------------------------------------------------------
* A floating source forces the tank's differential voltage, while the core's
* own bias sets the common mode. The fundamental of its current gives the
* core's conductance and capacitance at that swing. The drive is an ideal
* source because it stands for the tank's own voltage, not for a driver.
*
* The swing shifts vbp and the PMOS gates through the gate resistors with a
* time constant of 100 to 190 ns, which moves the tank's capacitance by
* about 1%. Each band is held for 122.5 ns, and tcl/tables.tcl takes the
* settled capacitance from three windows at 40, 80 and 120 ns, as the shift
* follows one exponential by then. The swing steps to the second band's
* own at the band switch. The tune stays at the grid point nearest vdd/2,
* because the units and the fixed part do not depend on it and the
* varactor is taken alone (model_varactor.spice).

.param amplitude = 0.8  second_amplitude = 0.8  frequency = 2.45g
.param first = 0  second = 31  middle_tune = 0.9
.param settle = 122.5n

.param switch = {settle}

* supply, enable and bias
vsupply   vdd       0         {vdd}
ven       en        0         {vdd}
xbias     vdd  0  en  bias_p  vbp  clutank_bias

* band word, first code, then the second from the switch on
vb0       b0_src    0         pwl(0 {vdd * (first % 2)} {switch} {vdd * (first % 2)}
+                                 {switch + 100p} {vdd * (second % 2)})
vb1       b1_src    0         pwl(0 {vdd * (floor(first / 2) % 2)} {switch} {vdd * (floor(first / 2) % 2)}
+                                 {switch + 100p} {vdd * (floor(second / 2) % 2)})
vb2       b2_src    0         pwl(0 {vdd * (floor(first / 4) % 2)} {switch} {vdd * (floor(first / 4) % 2)}
+                                 {switch + 100p} {vdd * (floor(second / 4) % 2)})
vb3       b3_src    0         pwl(0 {vdd * (floor(first / 8) % 2)} {switch} {vdd * (floor(first / 8) % 2)}
+                                 {switch + 100p} {vdd * (floor(second / 8) % 2)})
vb4       b4_src    0         pwl(0 {vdd * (floor(first / 16) % 2)} {switch} {vdd * (floor(first / 16) % 2)}
+                                 {switch + 100p} {vdd * (floor(second / 16) % 2)})
rb0       b0_src    b0        1k
rb1       b1_src    b1        1k
rb2       b2_src    b2        1k
rb3       b3_src    b3        1k
rb4       b4_src    b4        1k

vtune     tune_src  0         {middle_tune}
rtune     tune_src  tune      50

xcore     vdd  0  bias_p  vbp  tune  b0  b1  b2  b3  b4  tank_p  tank_n  clutank_core

* Tank loads: the buffers as in clutank_vco, each loaded by its wire and by
* 16 fF for a divider's clock input. A running divider doubles the run time
* and reaches the tank only through two inverters.
xbuffer_p   vdd  0  tank_p  out_p  clutank_buffer
xbuffer_n   vdd  0  tank_n  out_n  clutank_buffer
cwire_op    out_p  0  10f
cwire_on    out_n  0  10f
cinput_p    out_p  0  16f
cinput_n    out_n  0  16f

* tank voltage, its amplitude ramped over 1 ns at the band switch
.param omega = {6.283185307179586 * frequency}
vdrive    tank_p    drive     0
bdrive    drive     tank_n    v = ({amplitude} + ({second_amplitude} - {amplitude})
+                                  * min(max((time - {switch}) / 1e-9, 0), 1))
+                                 * sin({omega} * time)
