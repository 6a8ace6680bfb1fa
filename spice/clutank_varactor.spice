* ----------------------------------------------------------------------------
* clutank_varactor.spice    pfet_01v8 tuning varactor pair
* ----------------------------------------------------------------------------
* Gates on the tank, source, drain and n-well on tune. The core holds the
* tank common mode near 1.0 V, where the steps over 0.5 to 1.3 V are most
* even; below about 0.9 V the troughs of the swing invert the gate at the
* top of the window. L = 2 um keeps the Q near 24; longer devices gave the
* same curve with more loss.

.subckt clutank_varactor tank_p tank_n tune

* tank_p side: 4 fingers of 5 x 2 um, 220 to 90 fF over the window
xvar_p   tune  tank_p  tune  tune  sky130_fd_pr__pfet_01v8
+        w=20  l=2  nf=4
+        ad=2.9  as=4.35  pd=21.16  ps=31.74

* tank_n side: mirror of tank_p
xvar_n   tune  tank_n  tune  tune  sky130_fd_pr__pfet_01v8
+        w=20  l=2  nf=4
+        ad=2.9  as=4.35  pd=21.16  ps=31.74

.ends clutank_varactor
