* ----------------------------------------------------------------------------
* clutank_bank_unit.spice   switched MIM unit of the coarse bank
* ----------------------------------------------------------------------------
* Bottom plates face the switch, so their parasitic is switched out with the
* unit. off lifts the switch's source and drain to vdd when the unit is off,
* which reverse-biases the junctions and shrinks the off capacitance.

.subckt clutank_bank_unit tank_p tank_n on off vss

* series MIMs, 5 x 5 um, 2 x 53 fF, 23 fF differential on minus off
xcap_p     tank_p  plate_p  sky130_fd_pr__cap_mim_m3_1  w=5  l=5
xcap_n     tank_n  plate_n  sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* switch, about 45 ohm on against 37 fF of series MIM
xswitch    plate_p  on  plate_n  vss  sky130_fd_pr__nfet_01v8
+          w=12  l=0.15  nf=4
+          ad=1.74  as=2.61  pd=13.16  ps=19.74

* plate bias, 64 kohm each keeps the bank's shunt loss near 5% of Rp
xbias_p    plate_p  off  vss  sky130_fd_pr__res_high_po_0p35  l=70
xbias_n    plate_n  off  vss  sky130_fd_pr__res_high_po_0p35  l=70

.ends clutank_bank_unit
