* ----------------------------------------------------------------------------
* clutank_reference.spice   tank common-mode reference
* ----------------------------------------------------------------------------
* Current-mode bandgap. The amplifier holds na and nb equal, so each branch
* carries Vbe/R2 + dVbe/R1 and cm_ref = 3 Rout (Vbe/R2 + dVbe/R1), with
* R1 : R2 : Rout = 1 : 21 : 3 and a 1 : 24 PNP ratio. The weights, 0.43 Vbe
* and 9 dVbe, give about +1.6 mV/K. Every resistor of the core is a string
* of one unit, so the ratios hold over temperature and the res corners.

.subckt clutank_reference vdd vss en hold cm_ref

* ---------------------------------------------------------------- enable
xpen       en_b    en      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter, speed only
xnen       en_b    en      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum

* ---------------------------------------------------------------- PMOS mirror
* Unit: one 16/2 finger at about 3.6 uA.
xpa        na      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2     nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16   $ 2 units of 16/2, weak inversion for headroom
xpb        nb      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2     nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16   $ matched to xpa
xpt        nbias   pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2     nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16   $ amplifier bias, same as a branch

* ---------------------------------------------------------------- amplifier
* NMOS pair with a PMOS mirror load, so its output rests at the mirror's
* own gate voltage and the systematic offset stays near zero. nb drives
* the device on the diode side, which makes the loop's feedback negative.
xnb        nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8      w=8     l=2     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ tail mirror diode
xnt        tail    nbias   vss     vss  sky130_fd_pr__nfet_01v8      w=8     l=2     nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ copy of xnb, about 7 uA
xn1        d1      nb      tail    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=1     nf=2  ad=2.32    as=4.64    pd=16.58   ps=33.16   $ lvt and wide, leaves xnt 0.15 V at 85 C
xn2        pgate   na      tail    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=1     nf=2  ad=2.32    as=4.64    pd=16.58   ps=33.16   $ matched to xn1
xp3        d1      d1      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=2     nf=1  ad=4.64    as=4.64    pd=32.58   ps=32.58   $ one mirror unit at the unit current
xp4        pgate   d1      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=2     nf=1  ad=4.64    as=4.64    pd=32.58   ps=32.58   $ so pgate rests at the mirror gate

* ---------------------------------------------------------------- PNP array
* A 5 x 5 array with xq1 at the centre. Collector and base at vss.
xq1        vss     vss     na      sky130_fd_pr__pnp_05v5_W3p40L3p40    $ unit emitter
xq2_1      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40    $ 24 units, dVbe = Vt ln 24
xq2_2      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9      vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24     vss     vss     nb_e    sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------- core resistors
* Unit: res_high_po_1p41, l=70, about 16.4 kOhm. Wide poly for matching
* and a small voltage coefficient.
xr1        nb      nb_e    vss     sky130_fd_pr__res_high_po_1p41 l=70   $ R1, sets the PTAT part

xr2a_1     na      r2a_1   vss     sky130_fd_pr__res_high_po_1p41 l=70   $ R2, 21 units on each side
xr2a_2     r2a_1   r2a_2   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_3     r2a_2   r2a_3   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_4     r2a_3   r2a_4   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_5     r2a_4   r2a_5   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_6     r2a_5   r2a_6   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_7     r2a_6   r2a_7   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_8     r2a_7   r2a_8   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_9     r2a_8   r2a_9   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_10    r2a_9   r2a_10  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_11    r2a_10  r2a_11  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_12    r2a_11  r2a_12  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_13    r2a_12  r2a_13  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_14    r2a_13  r2a_14  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_15    r2a_14  r2a_15  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_16    r2a_15  r2a_16  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_17    r2a_16  r2a_17  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_18    r2a_17  r2a_18  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_19    r2a_18  r2a_19  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_20    r2a_19  r2a_20  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2a_21    r2a_20  vss     vss     sky130_fd_pr__res_high_po_1p41 l=70

xr2b_1     nb      r2b_1   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_2     r2b_1   r2b_2   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_3     r2b_2   r2b_3   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_4     r2b_3   r2b_4   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_5     r2b_4   r2b_5   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_6     r2b_5   r2b_6   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_7     r2b_6   r2b_7   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_8     r2b_7   r2b_8   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_9     r2b_8   r2b_9   vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_10    r2b_9   r2b_10  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_11    r2b_10  r2b_11  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_12    r2b_11  r2b_12  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_13    r2b_12  r2b_13  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_14    r2b_13  r2b_14  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_15    r2b_14  r2b_15  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_16    r2b_15  r2b_16  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_17    r2b_16  r2b_17  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_18    r2b_17  r2b_18  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_19    r2b_18  r2b_19  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_20    r2b_19  r2b_20  vss     sky130_fd_pr__res_high_po_1p41 l=70
xr2b_21    r2b_20  vss     vss     sky130_fd_pr__res_high_po_1p41 l=70

* ---------------------------------------------------------------- output leg
xpo        raw     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=96    l=2     nf=6  ad=13.92   as=18.56   pd=97.74   ps=130.32  $ 6 units, three times a branch
xrout_1    raw     rout_1  vss     sky130_fd_pr__res_high_po_1p41 l=70   $ Rout, 3 units
xrout_2    rout_1  rout_2  vss     sky130_fd_pr__res_high_po_1p41 l=70
xrout_3    rout_2  vss     vss     sky130_fd_pr__res_high_po_1p41 l=70

* ---------------------------------------------------------------- start-up
* The pull-up on start stays on while en is high. The sense device holds
* the kick off once raw has risen, so no current is added in operation.
xps        start   en_b    vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=8     nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak pull-up, 0.5 to 2.2 uA
xns        start   raw     vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ sense, wins once raw is up
xnk        pgate   start   vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ kick, pulls the mirror on

* ---------------------------------------------------------------- power-down
xpoff      pgate   en      vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
xnoff1     start   en_b    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
xnoff2     cm_ref  en_b    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, its leakage drops across the filter

* ---------------------------------------------------------------- output buffer
* Follower between raw and the filter. Rout alone would charge the filter
* capacitor through 49 kOhm, 0.5 us, which leaves cm_ref short at the
* first count. A 5-transistor follower at about 200 uA slews the 10.9 pF
* in about 60 ns. Its mirror diode sits on the raw side and the other
* input is tied to its output, so drive follows raw.
xpbb       bbias   pgate   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=128   l=2     nf=8  ad=18.56   as=20.88   pd=130.32  ps=146.61  $ 8 units; a leg of its own keeps the tail's gates off nbias
xnbb       bbias   bbias   vss     vss  sky130_fd_pr__nfet_01v8      w=32    l=2     nf=4  ad=4.64    as=6.96    pd=33.16   ps=49.74   $ diode, 4 copies of xnb
xbt        btail   bbias   vss     vss  sky130_fd_pr__nfet_01v8      w=224   l=2     nf=28 ad=32.48   as=34.8    pd=228.64  ps=244.96  $ 7 times xnbb, about 200 uA
xbp        bdiode  raw     btail   vss  sky130_fd_pr__nfet_01v8_lvt  w=32    l=1     nf=4  ad=4.64    as=6.96    pd=34.32   ps=51.48   $ lvt, leaves the tail 0.3 V at 0.93 V
xbm        drive   drive   btail   vss  sky130_fd_pr__nfet_01v8_lvt  w=32    l=1     nf=4  ad=4.64    as=6.96    pd=34.32   ps=51.48   $ matched to xbp
xbd        bdiode  bdiode  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2     nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16   $ mirror diode
xbo        drive   bdiode  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2     nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16   $ mirror output
xcb        drive   vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30  $ 1.8 pF, keeps the follower stable with hold low

* ---------------------------------------------------------------- output filter
* 3.2 MOhm and 10.9 pF, a corner near 4.5 kHz. While hold is high the
* switch shorts the resistor, and the buffer charges the capacitor.
xrf_1      drive     filter_1  vss  sky130_fd_pr__res_high_po_0p35 l=268  $ 12 x 268 kOhm
xrf_2      filter_1  filter_2  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_3      filter_2  filter_3  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_4      filter_3  filter_4  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_5      filter_4  filter_5  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_6      filter_5  filter_6  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_7      filter_6  filter_7  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_8      filter_7  filter_8  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_9      filter_8  filter_9  vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_10     filter_9  filter_10 vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_11     filter_10 filter_11 vss  sky130_fd_pr__res_high_po_0p35 l=268
xrf_12     filter_11 cm_ref    vss  sky130_fd_pr__res_high_po_0p35 l=268

xcf_1      cm_ref  vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30  $ largest MIM unit, 1.8 pF each
xcf_2      cm_ref  vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30
xcf_3      cm_ref  vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30
xcf_4      cm_ref  vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30
xcf_5      cm_ref  vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30
xcf_6      cm_ref  vss     sky130_fd_pr__cap_mim_m3_1   w=30  l=30

* ---------------------------------------------------------------- hold switch
xphold     hold_b  hold    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ drives the switch pair
xnhold     hold_b  hold    vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
xnhs       drive   hold    cm_ref  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=9.16    ps=18.32   $ the step scales with its gate area
xphs       drive   hold_b  cm_ref  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  nf=2  ad=1.16    as=2.32    pd=9.16    ps=18.32   $ carries the switch at 1.62 V, where xnhs is weak near 1 V

* ---------------------------------------------------------------- wiring
cwire_na     na      vss  5f
cwire_nb     nb      vss  5f
cwire_nb_e   nb_e    vss  10f
cwire_pgate  pgate   vss  10f
cwire_d1     d1      vss  2f
cwire_tail   tail    vss  3f
cwire_nbias  nbias   vss  3f
cwire_raw    raw     vss  10f
cwire_btail  btail   vss  5f
cwire_bbias  bbias   vss  3f
cwire_bdiode bdiode  vss  5f
cwire_drive  drive   vss  10f
cwire_start  start   vss  1f
cwire_en_b   en_b    vss  2f
cwire_hold_b hold_b  vss  2f

.ends clutank_reference
