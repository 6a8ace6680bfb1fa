* ----------------------------------------------------------------------------
* clutank_core.spice        complementary cross-coupled LC core
* ----------------------------------------------------------------------------

.subckt clutank_core vdd vss bias_p vbp cm_gate tune band0 band1 band2 band3 band4 tank_p tank_n

* pairs and tail, gates crossed
xgm        vdd  vss  bias_p  vbp  cm_gate  tank_p  tank_n  tank_n  tank_p  clutank_gm

* tank
xfixed     tank_p  tank_n  vss  clutank_fixed_cap
xvaractor  tank_p  tank_n  tune  clutank_varactor
xbank      vdd  vss  tank_p  tank_n  band0  band1  band2  band3  band4  clutank_bank

.ends clutank_core
