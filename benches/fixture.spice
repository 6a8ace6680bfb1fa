* ----------------------------------------------------------------------------
* fixture.spice             supply, controls and loads around clutank_vco
* ----------------------------------------------------------------------------

* KLU gives the same figures as the default sparse solver for 2 to 23%
* less CPU time (tune_low at typical, run K2)
.option klu

.subckt fixture vdd en hold out_p div4 en_delay=-1 hold_level=1 hold_fall=-1
+ supply_step=0 supply_step_at=1

* supply, 0.5 ohm of bond wire and board against 200 pF on chip. A bench
* may step it by supply_step at supply_step_at, 1 s unless asked.
vsupply   supply  0      pwl(0 {vdd} {supply_step_at} {vdd}
+                            {supply_step_at + 100p} {vdd + supply_step})
rsupply   supply  vdd    0.5
cdecap    vdd     0      200p

* The loads have a supply of their own, so vsupply carries the IP alone
vload     vdd_load  0    {vdd}

* Enable from a logic driver. A negative delay holds it high from the start,
* so the operating point has the oscillator on.
.param en_start = {en_delay < 0 ? vdd : 0}
.param en_edge = {max(en_delay, 0)}
ven       en_src  0      pwl(0 {en_start} {en_edge + 1p} {en_start} {en_edge + 101p} {vdd})
ren       en_src  en     1k

* hold from the calibration logic, high as in the search unless asked, so
* the bias and cm_ref filters are shorted while a bench settles. A positive
* hold_fall holds it high from the start and drops it then, as done does.
.param hold_start = {hold_fall > 0 ? vdd : hold_level * vdd}
.param hold_end = {hold_fall > 0 ? 0 : hold_level * vdd}
.param hold_edge = {max(hold_fall, 1n)}
vhold     hold_src  0    pwl(0 {hold_start} {hold_edge} {hold_start} {hold_edge + 1n} {hold_end})
rhold     hold_src  hold   1k

* synthesizer prescaler on out_p, a copy of the IP's own divider
xprescaler  vdd_load  0  out_p  prescaler_out  clutank_divider
cprescaler  prescaler_out  0  5f

* counter input on div4
xcounter  div4  0  0  0  vdd_load  vdd_load  counter_q  sky130_fd_sc_hd__dfxtp_1

.ends fixture

* ----------------------------------------------------------------------------
* band word, static logic levels through 1 kohm
* ----------------------------------------------------------------------------

.subckt band_word b0 b1 b2 b3 b4 band=0

vb0       b0_src  0      {vdd * (band % 2)}
vb1       b1_src  0      {vdd * (floor(band / 2) % 2)}
vb2       b2_src  0      {vdd * (floor(band / 4) % 2)}
vb3       b3_src  0      {vdd * (floor(band / 8) % 2)}
vb4       b4_src  0      {vdd * (floor(band / 16) % 2)}
rb0       b0_src  b0     1k
rb1       b1_src  b1     1k
rb2       b2_src  b2     1k
rb3       b3_src  b3     1k
rb4       b4_src  b4     1k

.ends band_word

* ----------------------------------------------------------------------------
* tune steps through the loop filter's last pole
* ----------------------------------------------------------------------------

* Levels 0.5, 0.7, vdd/2, 0.9, 1.1 and 1.3 V in rising order. The first
* level also covers start-up and the settling of the swing and of the
* common-mode loop, so it is held for first.
.subckt tune_steps tune hold=50n first=500n

.param t1 = {first}
.param t2 = {t1 + hold}
.param t3 = {t2 + hold}
.param t4 = {t3 + hold}
.param t5 = {t4 + hold}
.param mid_low = {min(0.9, vdd / 2)}
.param mid_high = {max(0.9, vdd / 2)}

vtune     tune_src  0    pwl(0 0.5 {t1} 0.5 {t1 + 100p} 0.7 {t2} 0.7 {t2 + 100p} {mid_low}
+                            {t3} {mid_low} {t3 + 100p} {mid_high} {t4} {mid_high}
+                            {t4 + 100p} 1.1 {t5} 1.1 {t5 + 100p} 1.3)
rtune     tune_src  tune   500
ctune     tune      0      10p

.ends tune_steps
