noise: Leeson estimate at 1 MHz from 2.45 GHz
* ----------------------------------------------------------------------------
* noise.sp                  tank loading, device noise and amplitude
* ----------------------------------------------------------------------------
* Two circuits share the deck. The oscillator gives the amplitude and the
* frequency. The open-loop copy has the pair gates held at their DC level,
* so .ac and .noise see every load of the tank without the regeneration.
* Its gates are off the tank, so its resonance sits above the oscillator's
* and every figure is read at the oscillator's frequency.

.include $ROOT/spice/clutank_vco.spice

* The drawn core ties each pair's gates to the tank inside the layout, so
* the open-loop copy is built from the core's schematic blocks.
.include $ROOT/spice/clutank_gm.spice
.include $ROOT/spice/clutank_fixed_cap.spice
.include $ROOT/spice/clutank_varactor.spice
.include $ROOT/spice/clutank_bank.spice
.include $ROOT/spice/clutank_bank_unit.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* band 18 at mid-rail is the band nearest 2.45 GHz at typical
.param band = 18

* ---------------------------------------------------------------- oscillator
xfixture   vdd  en  out_p  div4  fixture
xband     b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p
.ic v(xvco.tank_p)={1.0 + 25u} v(xvco.tank_n)={1.0 - 25u}

* ---------------------------------------------------------------- open loop
xbias_o    vdd  0  en  bias_o  vbp_o  clutank_bias
xgm_o      vdd  0  bias_o  vbp_o  tank_p  tank_n  gate_p  gate_n  clutank_gm
xfixed_o   tank_p  tank_n  0  clutank_fixed_cap
xvar_o     tank_p  tank_n  tune  clutank_varactor
xbank_o    vdd  0  tank_p  tank_n  b0  b1  b2  b3  b4  clutank_bank
xind_o     tank_p  tank_n  clutank_inductor
xbuf_po    vdd  0  tank_p  out_po  clutank_buffer
xbuf_no    vdd  0  tank_n  out_no  clutank_buffer
xdiv_o     vdd  0  out_no  div4_o  clutank_divider
xpre_o     vdd  0  out_po  pre_o  clutank_divider
cwire_opo  out_po  0  10f
cwire_ono  out_no  0  10f

* Gates follow the opposite drain at DC and are grounded at RF
lgate_p    tank_n  gate_p  1
lgate_n    tank_p  gate_n  1
cgate_p    gate_p  0  1
cgate_n    gate_n  0  1

* test current across the tank
itest      tank_n  tank_p  dc 0 ac 1

* the inductor alone, for its susceptance
xind_t     ind_p  ind_n  clutank_inductor
vind_t     ind_n  0  0
iind_t     0  ind_p  dc 0 ac 1



.control
set wr_singlescale
set wr_vecnames
option sparse
save v(xvco.tank_p) v(xvco.tank_n)

* 5 ps holds the trapezoidal rule's frequency error near 0.05%
tran 5p 200n 0 5p
let diff = v(xvco.tank_p) - v(xvco.tank_n)
wrdata noise_tran.dat diff

save all
ac lin 201 2.2g 2.8g
let z = v(tank_p) - v(tank_n)
let z_re = real(z)
let z_im = imag(z)
let zl_re = real(v(ind_p))
let zl_im = imag(v(ind_p))
wrdata noise_ac.dat z_re z_im zl_re zl_im

noise v(tank_p, tank_n) itest lin 201 2.2g 2.8g
setplot noise1
let sv = onoise_spectrum * onoise_spectrum
wrdata noise_spectrum.dat sv

* CPU seconds of every analysis above, for the run-time record
rusage time
.endc

.end
