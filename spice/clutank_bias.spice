* ----------------------------------------------------------------------------
* clutank_bias.spice        tail reference and PMOS gate bias
* ----------------------------------------------------------------------------
* The start-up pull-up xp7 is always on. It is sized well below 1 uA, so the
* sense device xn8 holds the kick xn9 off once bias_n is up. start is
* precharged high while en is low, so the kick begins at enable and the
* replica leg never sees start low before the beta multiplier runs.

.subckt clutank_bias vdd vss en hold bias_p vbp sink_bias

* ---------------------------------------------------------------- enable
xpen       en_b    en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnen       en_b    en      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- beta multiplier
xn1        bias_n  bias_n  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=2     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ long L keeps the square law
xn2        pgate   bias_n  nsrc2  vss  sky130_fd_pr__nfet_01v8      w=20    l=2     nf=4  ad=2.9     as=4.35    pd=21.16  ps=31.74  $ K = 4 copies of xn1
xp3        bias_n  pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=2     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16  $ mirror, L for output resistance
xp4        pgate   pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=2     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16  $ mirror diode
xr1        nsrc2   vss     vss         sky130_fd_pr__res_generic_nd  w=0.42  l=18                                                   $ n diffusion, its TC holds the tail flat

* ---------------------------------------------------------------- filtered copy
* A leg of its own charges the filter, so the beta multiplier does not see
* its capacitor at enable.
xcopy_p    copy    pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=80    l=2     nf=16 ad=11.6    as=13.05   pd=84.64  ps=95.22  $ 8 copies of xp3
xcopy_n    copy    copy    vss    vss  sky130_fd_pr__nfet_01v8      w=40    l=2     nf=8  ad=5.8     as=7.25    pd=42.32  ps=52.9   $ 8 copies of xn1, so copy sits at bias_n
xfilter    vdd     vss     run    hold  copy  sink_bias  clutank_bias_filter

* ---------------------------------------------------------------- output leg
xn5        bias_p  sink_bias vss  vss  sky130_fd_pr__nfet_01v8      w=40    l=2     nf=8  ad=5.8     as=7.25    pd=42.32  ps=52.9   $ 8 copies of xn1, slews the tail gate
xp6        bias_p  bias_p  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=140   l=0.5   nf=28 ad=20.3    as=21.75   pd=148.12 ps=158.7  $ 1:21 to the core tail

* ---------------------------------------------------------------- PMOS pair bias
* Wide-swing replica: xpb is a narrow copy of the pair's device, so vbp
* sits one Vsg of it below vdd and the tail keeps about its Vdsat across
* it. vbp falls with vdd and with the pair's threshold.
xnr1       vbp_n   sink_bias vss  vss  sky130_fd_pr__nfet_01v8      w=80    l=2     nf=16 ad=11.6    as=13.05   pd=84.64  ps=95.22  $ 16 copies of xn1, a quarter of one unit's flicker noise at the diode
xnr2       vbp_d   run     vbp_n  vss  sky130_fd_pr__nfet_01v8      w=32    l=0.15  nf=4  ad=4.64    as=6.96    pd=33.16  ps=49.74  $ opens the leg when off
xpsw       replica run_b   vdd    vdd  sky130_fd_pr__pfet_01v8      w=64    l=0.15  nf=8  ad=9.28    as=11.6    pd=66.32  ps=82.9   $ switch, a few mV at the leg's current
xpb        vbp_d   vbp_d   replica vdd sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35  nf=16 ad=5.8     as=6.525   pd=44.64  ps=50.22  $ 1:5 in W to one pair device
xr_vbp     vbp_d   vbp     vss         sky130_fd_pr__res_high_po_0p35  l=6.25                                                  $ 7.2 kohm, holds the loop's overshoot near 4% at slow_hot

* ---------------------------------------------------------------- leg enable
* The replica leg and the filter's timer wait until the sense device has
* pulled start low. A strong replica leg with its sink still off lifts vbp
* and the pair gates while the core starts.
xprun1     run_mid en_b    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ two in series, twice the inverter's width
xprun2     run     start   run_mid vdd sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ matches xprun1
xnrun1     run     en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xnrun2     run     start   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xprunb     run_b   run     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnrunb     run_b   run     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- start-up
xp7        start   vss     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=20    nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak pull-up, 0.3 to 1 uA; en_b on its large gate pulled start low at enable
xn8        start   bias_n  vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ sense, wins once bias_n is up
xn9        kick    start   vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ kick, pulls the mirror on
xn16       pgate   en      kick   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ opens the kick while off; long, as a full kick overshot the sinks' bias

* ---------------------------------------------------------------- power-down
xp10       bias_p  en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ parks the tail off
xp11       pgate   en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xn12       bias_n  en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=4     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ long: a fast fall of bias_n coupled nsrc2 to 0.1 V below vss, where ngspice can stop on xr1's diodes
xp13       start   en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, precharges start
xn14       vbp     run_b   vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ gates at vss while the leg is off
xn15       copy    en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, the shorted filter follows it

* ---------------------------------------------------------------- wiring
cwire_ng   bias_n  vss  5f
cwire_pg   pgate   vss  5f
cwire_st   start   vss  1f
cwire_kk   kick    vss  1f
cwire_bp   bias_p  vss  5f
cwire_vbp  vbp     vss  10f
cwire_vbd  vbp_d   vss  5f
cwire_cp   copy    vss  5f
cwire_run  run     vss  2f
cwire_rnb  run_b   vss  3f

.ends clutank_bias
