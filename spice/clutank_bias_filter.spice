* ----------------------------------------------------------------------------
* clutank_bias_filter.spice low-pass filter of the sinks' gate bias
* ----------------------------------------------------------------------------

.subckt clutank_bias_filter vdd vss en hold copy sink_bias

* ---------------------------------------------------------------- enable
xpen       en_b       en         vdd        vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnen       en_b       en         vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- bypass timer
* The filter settles in tens of microseconds, so its resistor stays shorted
* until the sinks have followed the copy after enable.
xrt        en         timer      vss             sky130_fd_pr__res_high_po_0p35  l=268                                                   $ one filter unit, 270 kohm
xct        timer      vss        sky130_fd_pr__cap_mim_m3_1   w=30  l=20                                                                  $ 1.2 pF, opens the filter 230 ns after en at typical
xnt        timer      en_b       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ clears the timer as en falls
xpts       settled_b  timer      vdd        vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnts       settled_b  timer      vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- switch drive
xpo1       open_mid   hold       vdd        vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ two in series, twice the inverter's width
xpo2       open       settled_b  open_mid   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ matches xpo1
xno1       open       hold       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xno2       open       settled_b  vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum
xpob       open_b     open       vdd        vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ logic inverter, speed only
xnob       open_b     open       vss        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum

* ---------------------------------------------------------------- bypass switch
* Opening the switch lifts sink_bias by about 1 mV at typical, which then
* decays through the filter.
xns        copy       open_b     sink_bias  vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16   $ helps at the fast corners only, its threshold near 0.9 V
xps        copy       open       sink_bias  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.35  nf=4  ad=4.64    as=6.96    pd=33.16  ps=49.74  $ 1.4 kohm at slow_cold, where w=8 left the sinks 100 ns behind copy

* ---------------------------------------------------------------- filter
* 2.9 Mohm and 5.3 pF, a corner near 10 kHz. No current flows in the
* string, so its flicker noise and voltage coefficient do not matter.
xrf_1      copy       filter_1   vss             sky130_fd_pr__res_high_po_0p35  l=268  $ 11 x 270 kohm, the reference's unit
xrf_2      filter_1   filter_2   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_3      filter_2   filter_3   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_4      filter_3   filter_4   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_5      filter_4   filter_5   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_6      filter_5   filter_6   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_7      filter_6   filter_7   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_8      filter_7   filter_8   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_9      filter_8   filter_9   vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_10     filter_9   filter_10  vss             sky130_fd_pr__res_high_po_0p35  l=268
xrf_11     filter_10  sink_bias  vss             sky130_fd_pr__res_high_po_0p35  l=268

xcf_1      sink_bias  vss        sky130_fd_pr__cap_mim_m3_1   w=30  l=29                                                                  $ 1.76 pF each
xcf_2      sink_bias  vss        sky130_fd_pr__cap_mim_m3_1   w=30  l=29
xcf_3      sink_bias  vss        sky130_fd_pr__cap_mim_m3_1   w=30  l=29

* ---------------------------------------------------------------- wiring
cwire_en_b   en_b       vss  2f
cwire_timer  timer      vss  2f
cwire_set_b  settled_b  vss  2f
cwire_omid   open_mid   vss  1f
cwire_open   open       vss  3f
cwire_open_b open_b     vss  3f
cwire_copy   copy       vss  10f

.ends clutank_bias_filter
