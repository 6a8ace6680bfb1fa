* ----------------------------------------------------------------------------
* model_drive.spice         core under a large differential drive
* ----------------------------------------------------------------------------
* A floating source forces the tank's differential voltage, while the core's
* own bias sets the common mode. The fundamental of its current gives the
* core's conductance and capacitance at that swing. The drive is an ideal
* source because it stands for the tank's own voltage, not for a driver.
*
* The swing shifts vbp and the PMOS gates through the gate resistors with a
* time constant of 130 to 190 ns, which moves the tank's capacitance by
* about 1%. Each band is held at the tune nearest vdd/2 for 122.5 ns before
* its sweep, and tcl/tables.tcl takes the settled capacitance from three
* windows in that time, as the shift follows one exponential by then. The
* swing steps to the second band's own at the band switch.

.param amplitude = 0.8  second_amplitude = 0.8  frequency = 2.45g
.param first = 0  second = 31  middle_tune = 0.9
.param settle = 122.5n  hold = 2.5n

.param sweep = {9 * hold}
.param switch = {settle + sweep}
.param again = {switch + settle}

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

* tune, at middle_tune while a band settles, then 0.5 to 1.3 V in 0.1 V
* steps, once for each code
vtune     tune_src  0         pwl(0 {middle_tune} {settle} {middle_tune}
+                                 {settle + 50p} 0.5 {settle + 1 * hold} 0.5
+                                 {settle + 1 * hold + 50p} 0.6 {settle + 2 * hold} 0.6
+                                 {settle + 2 * hold + 50p} 0.7 {settle + 3 * hold} 0.7
+                                 {settle + 3 * hold + 50p} 0.8 {settle + 4 * hold} 0.8
+                                 {settle + 4 * hold + 50p} 0.9 {settle + 5 * hold} 0.9
+                                 {settle + 5 * hold + 50p} 1.0 {settle + 6 * hold} 1.0
+                                 {settle + 6 * hold + 50p} 1.1 {settle + 7 * hold} 1.1
+                                 {settle + 7 * hold + 50p} 1.2 {settle + 8 * hold} 1.2
+                                 {settle + 8 * hold + 50p} 1.3 {switch} 1.3
+                                 {switch + 50p} {middle_tune} {again} {middle_tune}
+                                 {again + 50p} 0.5 {again + 1 * hold} 0.5
+                                 {again + 1 * hold + 50p} 0.6 {again + 2 * hold} 0.6
+                                 {again + 2 * hold + 50p} 0.7 {again + 3 * hold} 0.7
+                                 {again + 3 * hold + 50p} 0.8 {again + 4 * hold} 0.8
+                                 {again + 4 * hold + 50p} 0.9 {again + 5 * hold} 0.9
+                                 {again + 5 * hold + 50p} 1.0 {again + 6 * hold} 1.0
+                                 {again + 6 * hold + 50p} 1.1 {again + 7 * hold} 1.1
+                                 {again + 7 * hold + 50p} 1.2 {again + 8 * hold} 1.2
+                                 {again + 8 * hold + 50p} 1.3)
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
