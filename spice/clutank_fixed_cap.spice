* ----------------------------------------------------------------------------
* clutank_fixed_cap.spice   fixed tank capacitance
* ----------------------------------------------------------------------------

.subckt clutank_fixed_cap tank_p tank_n vss

* Inverted nfet_01v8 with source, drain and body on vss. A MIM pad would
* push band 31 out of range at cap high, and an accumulation pfet has a Q
* under 5 at this length.
xfix_p     vss     tank_p  vss     vss   sky130_fd_pr__nfet_01v8
+          w=160  l=1  nf=32
+          ad=23.2  as=24.65  pd=169.28  ps=179.86
xfix_n     vss     tank_n  vss     vss   sky130_fd_pr__nfet_01v8
+          w=160  l=1  nf=32
+          ad=23.2  as=24.65  pd=169.28  ps=179.86

.ends clutank_fixed_cap
