* ----------------------------------------------------------------------------
* clutank_gm.spice          cross-coupled pairs and tail current source
* ----------------------------------------------------------------------------
* The gates have ports of their own so that the noise testbench can open
* the loop. clutank_core ties gate_p to tank_n and gate_n to tank_p. The
* NMOS gates take them directly; the PMOS gates take them through MIMs.

.subckt clutank_gm vdd vss bias_p vbp cm_gate drain_p drain_n gate_p gate_n

* ---------------------------------------------------------------- tail
* 1:21 to the reference diode; six times the first cut's width halves Vdsat
xtail_a    top      bias_p  vdd      vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58
xtail_b    top      bias_p  vdd      vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58
xtail_c    top      bias_p  vdd      vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=1000  l=0.5  nf=200
+          ad=145  as=146.45  pd=1058  ps=1068.58

* ---------------------------------------------------------------- PMOS pair
* wide for a small Vsd at the tank's peak
xpair_pp   drain_p  pgate_p  top      vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=200  l=0.35  nf=40
+          ad=29  as=30.45  pd=211.6  ps=222.18
xpair_pn   drain_n  pgate_n  top      vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=200  l=0.35  nf=40
+          ad=29  as=30.45  pd=211.6  ps=222.18

* ---------------------------------------------------------------- gate coupling
* 3.65 pF a side, over five times the PMOS gate; bottom plates on the gates
xcouple_p1 gate_p   pgate_p  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcouple_p2 gate_p   pgate_p  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcouple_n1 gate_n   pgate_n  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcouple_n2 gate_n   pgate_n  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* 6.5 kohm, under 30 ns with the coupling MIMs and the gate
xgate_p    pgate_p  vbp      vss   sky130_fd_pr__res_high_po_0p35  l=6
xgate_n    pgate_n  vbp      vss   sky130_fd_pr__res_high_po_0p35  l=6

* ---------------------------------------------------------------- NMOS pair
xpair_np   drain_p  gate_p   source   vss   sky130_fd_pr__nfet_01v8
+          w=40  l=0.3  nf=8
+          ad=5.8  as=7.25  pd=42.32  ps=52.9
xpair_nn   drain_n  gate_n   source   vss   sky130_fd_pr__nfet_01v8
+          w=40  l=0.3  nf=8
+          ad=5.8  as=7.25  pd=42.32  ps=52.9

* ---------------------------------------------------------------- common-mode device
* Raising cm_gate lowers the source voltage and with it the tank's common
* mode. The resistor alone keeps the core biased at any gate voltage.
* 356 ohm, so the device off leaves room for the fast-hot crossing's +150 mV
xsource_a  source   vss      vss   sky130_fd_pr__res_high_po_2p85  l=5
xsource_b  source   vss      vss   sky130_fd_pr__res_high_po_2p85  l=5
* 60 um in triode carries the tail at about 0.1 V with the gate near 1.4 V
xcm        source   cm_gate  vss   vss   sky130_fd_pr__nfet_01v8
+          w=60  l=0.5  nf=12
+          ad=8.7  as=10.15  pd=63.48  ps=74.06

.ends clutank_gm
