* ----------------------------------------------------------------------------
* clutank_inductor.spice    lumped differential tank inductor
* ----------------------------------------------------------------------------
* This is the one ideal element of the IP. Magic extracts no inductance, so
* the spiral stays a lumped model outside the drawn core.

.subckt clutank_inductor tank_p tank_n ct

* half windings, 2.5 nH differential
l_half_p   tank_p    wind_p     1.25n
l_half_n   wind_n    tank_n     1.25n

* series loss, Q = 12 at 2.45 GHz (2 pi 2.45G 2.5n / 12), split at the
* centre tap, where the tank's common mode is sensed without loading it
r_loss_p   wind_p    ct         1.6
r_loss_n   ct        wind_n     1.6

* interwinding capacitance
c_wind     tank_p    tank_n     25f

* substrate capacitance of each end
c_sub_p    tank_p    0          40f
c_sub_n    tank_n    0          40f

.ends clutank_inductor
