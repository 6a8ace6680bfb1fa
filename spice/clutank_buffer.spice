* ----------------------------------------------------------------------------
* clutank_buffer.spice      AC-coupled inverter buffer on one tank side
* ----------------------------------------------------------------------------
* Every device is lvt. A pfet_01v8 inverter biased at its own trip point has
* almost no gain at slow_cold and 1.62 V, and the lvt nfets give the gain
* that slow_hot needs at 2.7 GHz.

.subckt clutank_buffer vdd vss in out

* ---------------------------------------------------------------- coupling and self-bias
xcouple    in     gate             sky130_fd_pr__cap_mim_m3_1  w=8  l=8                                                   $ 133 fF, keeps 85% of the tank swing on the gate
xfeedback  first  gate   vss       sky130_fd_pr__res_high_po_0p35  l=50                                                   $ 51 kohm, high-pass corner near 230 MHz

* ---------------------------------------------------------------- first inverter
xn1        first  gate   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16   $ sets about 27 fF on the tank
xp1        first  gate   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  $ twice xn1, trip point near mid-rail

* ---------------------------------------------------------------- second inverter
xn2        out    first  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=6   l=0.15  nf=2  ad=0.87  as=1.74  pd=6.58   ps=13.16  $ divider clock and 15 fF of wire at 2.9 GHz
xp2        out    first  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74  $ twice xn2, trip point near mid-rail

* ---------------------------------------------------------------- wiring
* cwire_gt includes the MIM bottom plate, which faces the gate
cwire_in   in      vss  5f
cwire_gt   gate    vss  4f
cwire_fst  first   vss  3f
cwire_out  out     vss  5f

.ends clutank_buffer
