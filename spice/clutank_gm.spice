* ----------------------------------------------------------------------------
* clutank_gm.spice          cross-coupled pairs and tail current source
* ----------------------------------------------------------------------------
* The gates have ports of their own so that the noise testbench can open
* the loop. clutank_core ties gate_p to tank_n and gate_n to tank_p.

.subckt clutank_gm vdd vss bias_p drain_p drain_n gate_p gate_n

* ---------------------------------------------------------------- tail
* 100 fingers of the 5 x 0.5 um reference diode, 2.5 mA from 25 uA
xtail      top     bias_p  vdd     vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=500  l=0.5  nf=100
+          ad=72.5  as=73.95  pd=529  ps=539.58

* ---------------------------------------------------------------- PMOS pair
* lvt keeps the stack inside 1.62 V at slow_cold
xpair_pp   drain_p  gate_p  top     vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=80  l=0.35  nf=16
+          ad=11.6  as=13.05  pd=84.64  ps=95.22
xpair_pn   drain_n  gate_n  top     vdd   sky130_fd_pr__pfet_01v8_lvt
+          w=80  l=0.35  nf=16
+          ad=11.6  as=13.05  pd=84.64  ps=95.22

* ---------------------------------------------------------------- NMOS pair
* narrow and long for a high Vgs, which lifts the tank common mode
xpair_np   drain_p  gate_p  vss     vss   sky130_fd_pr__nfet_01v8
+          w=40  l=0.3  nf=8
+          ad=5.8  as=7.25  pd=42.32  ps=52.9
xpair_nn   drain_n  gate_n  vss     vss   sky130_fd_pr__nfet_01v8
+          w=40  l=0.3  nf=8
+          ad=5.8  as=7.25  pd=42.32  ps=52.9

* tail node wiring
cwire_top  top     vss     30f

.ends clutank_gm
