* ----------------------------------------------------------------------------
* clutank_cm_amp.spice      tank common-mode amplifier and preset
* ----------------------------------------------------------------------------
* Current-mirror OTA at 1:1, so cm_gate is the only high-impedance node and
* its MIM sets the unity-gain frequency. The preset leg is not a replica of
* xcm: it holds cm_gate near the loop's operating point while en is low.

.subckt clutank_cm_amp vdd vss en bias_n cm_ref cm_sense cm_gate

* ---------------------------------------------------------------- enable
xpen       en_b      en        vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter, speed only
xnen       en_b      en        vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum

* ---------------------------------------------------------------- input filter
* Takes the ripple at twice the oscillation off the pair gate. About 100 ohm
* and 4.2 pF, a pole near 400 MHz, so under 2 degrees at 10 MHz.
xfilter_r  cm_sense  sense_f   sky130_fd_pr__res_generic_po  w=2  l=4                                                                 $ 100 ohm, 1.3 nV/rtHz of its own
xfilter_c  sense_f   vss       sky130_fd_pr__cap_mim_m3_1    w=45  l=45

* ---------------------------------------------------------------- tail
xtail      tail      bias_n    vss     vss  sky130_fd_pr__nfet_01v8      w=35    l=2     nf=7   ad=5.8     as=5.8     pd=42.32   ps=42.32   $ 7 copies of xn1, 160 uA

* ---------------------------------------------------------------- input pair
xin_s      drain_s   sense_f   tail    vss  sky130_fd_pr__nfet_01v8      w=480   l=1.5   nf=48  ad=69.6    as=72.5    pd=493.92  ps=514.5   $ weak inversion for gm, area for flicker
xin_r      drain_r   cm_ref    tail    vss  sky130_fd_pr__nfet_01v8      w=480   l=1.5   nf=48  ad=69.6    as=72.5    pd=493.92  ps=514.5   $ matches xin_s

* ---------------------------------------------------------------- loads and mirrors
* The loads keep Vsg under 0.9 V, so the pair still has 0.1 V of Vds with
* cm_ref at 1.15 V and vdd at 1.62 V.
xload_s    drain_s   drain_s   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=80    l=2     nf=8   ad=11.6    as=14.5    pd=82.32   ps=102.9     $ lvt and wide, for the pair's headroom
xload_r    drain_r   drain_r   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=80    l=2     nf=8   ad=11.6    as=14.5    pd=82.32   ps=102.9     $ matches xload_s
xup        cm_gate   drain_s   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=80    l=2     nf=8   ad=11.6    as=14.5    pd=82.32   ps=102.9     $ 1:1, a smaller ratio raises the mirror noise
xcross     mirror    drain_r   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=80    l=2     nf=8   ad=11.6    as=14.5    pd=82.32   ps=102.9     $ copy of xup
xmirror    mirror    mirror    vss     vss  sky130_fd_pr__nfet_01v8      w=16    l=3     nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ area for flicker, pole near 100 MHz
xdown      cm_gate   mirror    vss     vss  sky130_fd_pr__nfet_01v8      w=16    l=3     nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ Vdsat 0.3 V, reaches 0.5 V

* ---------------------------------------------------------------- compensation
* The loop's tuning point. 120 um square is about 30 pF, for a unity-gain
* frequency of 7 to 10 MHz. The gain crossover scales with 1/(w*l).
xcomp      cm_gate   vss       sky130_fd_pr__cap_mim_m3_1    w=120  l=120

* ---------------------------------------------------------------- preset
* On only while en is low, 1 to 4 uA. The long narrow diode has a positive
* TC like the target, but it cannot see the resistor corner.
xpre_on    pre_top   en        vdd     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ switch
xpre_r     pre_top   cm_gate   vss          sky130_fd_pr__res_high_po_0p35   l=230                                                        $ about 250 kohm; xhigh_po loses its TC in ngspice
xpre_d     cm_gate   cm_gate   pre_foot vss sky130_fd_pr__nfet_01v8      w=0.5   l=4     nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58    $ Vov near 0.45 V at 3 uA
xpre_off   pre_foot  en_b      vss     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ switch, frees the diode while en is high

* ---------------------------------------------------------------- power-down
xoff_s     drain_s   en        vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
xoff_r     drain_r   en        vdd     vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
xoff_m     mirror    en_b      vss     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum

* ---------------------------------------------------------------- wiring
cwire_sf   sense_f   vss  5f
cwire_tl   tail      vss  5f
cwire_ds   drain_s   vss  5f
cwire_dr   drain_r   vss  5f
cwire_mr   mirror    vss  3f
cwire_pt   pre_top   vss  1f
cwire_pf   pre_foot  vss  1f

.ends clutank_cm_amp
