* ----------------------------------------------------------------------------
* model_varactor.spice      varactor pair under the tank's swing
* ----------------------------------------------------------------------------
* Each side is driven with half the differential amplitude about the tank's
* common mode under that drive, so the pair sees the swing that it sees in
* the core.

.param amplitude = 0.8  frequency = 2.45g  common = 1.0
.param settle = 1n  hold = 2.5n

* tune, 0.5 to 1.3 V in 0.1 V steps
vtune     tune_src  0         pwl(0 0.5 {settle} 0.5
+                                 {settle + 1 * hold} 0.5 {settle + 1 * hold + 50p} 0.6
+                                 {settle + 2 * hold} 0.6 {settle + 2 * hold + 50p} 0.7
+                                 {settle + 3 * hold} 0.7 {settle + 3 * hold + 50p} 0.8
+                                 {settle + 4 * hold} 0.8 {settle + 4 * hold + 50p} 0.9
+                                 {settle + 5 * hold} 0.9 {settle + 5 * hold + 50p} 1.0
+                                 {settle + 6 * hold} 1.0 {settle + 6 * hold + 50p} 1.1
+                                 {settle + 7 * hold} 1.1 {settle + 7 * hold + 50p} 1.2
+                                 {settle + 8 * hold} 1.2 {settle + 8 * hold + 50p} 1.3)
rtune     tune_src  tune      50

xvaractor tank_p  tank_n  tune  model_varactor

* tank sides, in antiphase
vdrive_p  tank_p    0         sin({common} {amplitude / 2} {frequency} 0 0 0)
vdrive_n  tank_n    0         sin({common} {amplitude / 2} {frequency} 0 0 180)
