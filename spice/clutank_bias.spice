* ----------------------------------------------------------------------------
* clutank_bias.spice        constant-gm tail reference
* ----------------------------------------------------------------------------
* The start-up pull-up xp7 stays on while en is high. It is sized well below
* 1 uA, so the sense device xn8 holds the kick xn9 off once ngate is up.

.subckt clutank_bias vdd vss en bias_p

* ---------------------------------------------------------------- enable
xpen       en_b    en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnen       en_b    en      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- beta multiplier
xn1        ngate   ngate   vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=2     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ long L keeps the square law
xn2        pgate   ngate   nsrc2  vss  sky130_fd_pr__nfet_01v8      w=20    l=2     nf=4  ad=2.9     as=4.35    pd=21.16  ps=31.74  $ K = 4 copies of xn1
xp3        ngate   pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=2     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16  $ mirror, L for output resistance
xp4        pgate   pgate   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=2     nf=2  ad=1.45    as=2.9     pd=10.58  ps=21.16  $ mirror diode
xr1        nsrc2   vss     vss         sky130_fd_pr__res_high_po_0p35  l=3.8                                                        $ sets 25 uA at typical

* ---------------------------------------------------------------- output leg
xn5        bias_p  ngate   vss    vss  sky130_fd_pr__nfet_01v8      w=5     l=2     nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ copy of xn1
xp6        bias_p  bias_p  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.5   nf=1  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ 1:100 to the core tail

* ---------------------------------------------------------------- start-up
xp7        start   en_b    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=20    nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ weak pull-up, 0.3 to 1 uA
xn8        start   ngate   vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ sense, wins once ngate is up
xn9        pgate   start   vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ kick, pulls the mirror on

* ---------------------------------------------------------------- power-down
xp10       bias_p  en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ parks the tail off
xp11       pgate   en      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xn12       ngate   en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xn13       start   en_b    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- wiring
cwire_ng   ngate   vss  5f
cwire_pg   pgate   vss  5f
cwire_st   start   vss  1f
cwire_bp   bias_p  vss  5f

.ends clutank_bias
