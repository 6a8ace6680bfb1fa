* ----------------------------------------------------------------------------
* agreement.spice           oscillator at one tune through four bands
* ----------------------------------------------------------------------------
* The swing moves vbp and the PMOS gates with a time constant near 130 ns,
* and the step to band 31 moves the swing most, so band 31 holds 500 ns and
* the bands before it 400, 300 and 300 ns. Each is measured over its last
* 100 ns.

.param tune_level = 0.9

.param t1 = 400n
.param t2 = {t1 + 300n}
.param t3 = {t2 + 300n}

xfixture  vdd  en  hold  out_p  div4  fixture

* band word, 0, 15, 16 and 31 in turn, through 1 kohm
vb0       b0_src    0         pwl(0 0 {t1} 0 {t1 + 100p} {vdd} {t2} {vdd} {t2 + 100p} 0
+                                 {t3} 0 {t3 + 100p} {vdd})
vb1       b1_src    0         pwl(0 0 {t1} 0 {t1 + 100p} {vdd} {t2} {vdd} {t2 + 100p} 0
+                                 {t3} 0 {t3 + 100p} {vdd})
vb2       b2_src    0         pwl(0 0 {t1} 0 {t1 + 100p} {vdd} {t2} {vdd} {t2 + 100p} 0
+                                 {t3} 0 {t3 + 100p} {vdd})
vb3       b3_src    0         pwl(0 0 {t1} 0 {t1 + 100p} {vdd} {t2} {vdd} {t2 + 100p} 0
+                                 {t3} 0 {t3 + 100p} {vdd})
vb4       b4_src    0         pwl(0 0 {t2} 0 {t2 + 100p} {vdd})
rb0       b0_src    b0        1k
rb1       b1_src    b1        1k
rb2       b2_src    b2        1k
rb3       b3_src    b3        1k
rb4       b4_src    b4        1k

* tune through the loop filter's last pole
vtune     tune_src  0         {tune_level}
rtune     tune_src  tune      500
ctune     tune      0         10p

xvco      vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco

* A 50 mV kick shortens the start-up, which the frequency does not depend on
.ic v(xvco.tank_p)={1.0 + 25m} v(xvco.tank_n)={1.0 - 25m}
