* ----------------------------------------------------------------------------
* clutank_bias.spice        tail reference and PMOS gate bias
* ----------------------------------------------------------------------------
* The start-up pull-up xp7 stays on while en is high. It is sized well below
* 1 uA, so the sense device xn8 holds the kick xn9 off once bias_n is up.

.subckt clutank_bias vdd vss en bias_p vbp bias_n

* ---------------------------------------------------------------- enable
xpen       en_b    en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnen       en_b    en      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- beta multiplier
xn1        bias_n  bias_n  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=2     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ long L keeps the square law
xn2        pgate   bias_n  nsrc2  vss  sky130_fd_pr__nfet_01v8      w=20    l=2     nf=4  ad=2.9     as=4.35    pd=21.16  ps=31.74  $ K = 4 copies of xn1
xp3        bias_n  pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=2     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16  $ mirror, L for output resistance
xp4        pgate   pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=2     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16  $ mirror diode
xr1        nsrc2   vss     vss         sky130_fd_pr__res_generic_nd  w=0.42  l=18                                                   $ n diffusion, its TC holds the tail flat

* ---------------------------------------------------------------- output leg
xn5        bias_p  bias_n  vss    vss  sky130_fd_pr__nfet_01v8      w=40    l=2     nf=8  ad=5.8     as=7.25    pd=42.32  ps=52.9   $ 8 copies of xn1, slews the tail gate
xp6        bias_p  bias_p  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=140   l=0.5   nf=28 ad=20.3    as=21.75   pd=148.12 ps=158.7  $ 1:21 to the core tail

* ---------------------------------------------------------------- PMOS pair bias
* Wide-swing replica: xpb is a narrow copy of the pair's device, so vbp
* sits one Vsg of it below vdd and the tail keeps about its Vdsat across
* it. vbp falls with vdd and with the pair's threshold.
xnr1       vbp_n   bias_n  vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=2     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ copy of xn1
xnr2       vbp     en      vbp_n  vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ opens the leg when off
xpsw       replica en_b    vdd    vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ switch, a few mV at the leg's current
xpb        vbp     vbp     replica vdd sky130_fd_pr__pfet_01v8_lvt  w=2.5   l=0.35  nf=1  ad=0.725   as=0.725   pd=5.58   ps=5.58   $ 1:80 in W to one pair device

* ---------------------------------------------------------------- start-up
xp7        start   en_b    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=20    nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak pull-up, 0.3 to 1 uA
xn8        start   bias_n  vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ sense, wins once bias_n is up
xn9        pgate   start   vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ kick, pulls the mirror on

* ---------------------------------------------------------------- power-down
xp10       bias_p  en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ parks the tail off
xp11       pgate   en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xn12       bias_n  en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xn13       start   en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xn14       vbp     en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ gates at vss while off

* ---------------------------------------------------------------- wiring
cwire_ng   bias_n  vss  5f
cwire_pg   pgate   vss  5f
cwire_st   start   vss  1f
cwire_bp   bias_p  vss  5f
cwire_vbp  vbp     vss  10f

.ends clutank_bias
