noise: Leeson estimate at 1 MHz from 2.45 GHz
* ----------------------------------------------------------------------------
* noise.sp                  tank noise current, capacitance and loss
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* band 18 at mid-rail is the band nearest 2.45 GHz at typical
.param band = 18

* ---------------------------------------------------------------- oscillator
xfixture   vdd  en  hold  out_p  div4  fixture
xband      b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* start-up kick, about 0.5 mV across the tank
ikick      xvco.tank_n  xvco.tank_p  pulse(0 10u 10p 10p 10p 80p)

* ---------------------------------------------------------------- tank link
* Short and drive in series across the tank, with the common mode free.
* rlink is open for the free run and closes to 1 mohm for the noise and
* the drive. It is noiseless, so it adds nothing to the noise current.
vshort     xvco.tank_p  link_a  dc 0 ac 1
vdrive     link_a  link_b  sin(0 0 2.45g)
rlink      link_b  xvco.tank_n  1t  noisy=0
hsense     sense  0  vshort  1

.control
set wr_singlescale
set wr_vecnames
option sparse

* ---------------------------------------------------------------- free run
* 5 ps holds the trapezoidal rule's frequency error near 0.05%
save v(xvco.tank_p) v(xvco.tank_n)
tran 5p 200n 150n 5p
let diff = v(xvco.tank_p) - v(xvco.tank_n)
wrdata noise_tran.dat diff

* drive settings, kept out of the printed figures
meas tran diff_max max diff from=150n to=200n > /dev/null
meas tran diff_min min diff from=150n to=200n > /dev/null
meas tran edge_first when diff=0 rise=1 td=150n > /dev/null
meas tran edge_last when diff=0 rise=101 td=150n > /dev/null
let amplitude = (diff_max - diff_min) / 2
let f0 = 100 / (edge_last - edge_first)
set drive_amplitude = $&amplitude
set drive_frequency = $&f0
echo drive at $drive_frequency Hz and $drive_amplitude V peak

* ---------------------------------------------------------------- noise
* The short holds the pairs at zero differential drive, so the analysis
* sees no regeneration. A save list would leave it nothing to save.
alter rlink = 1m
delete all
noise v(sense) vshort lin 7 2.2g 2.8g
setplot noise1
let si = onoise_spectrum * onoise_spectrum
wrdata noise_spectrum.dat si

* ---------------------------------------------------------------- drive
* The inductor stays in place and its branch current is written beside
* the drive current. The mean of the two half windings leaves out any
* common-mode current at the centre tap.
alter @vdrive[sin] = [ 0 $drive_amplitude $drive_frequency ]
save v(xvco.tank_p) v(xvco.tank_n) i(vshort)
save l.xvco.xinductor.l_half_p#branch l.xvco.xinductor.l_half_n#branch

* The common-mode loop needs about 150 ns to settle under the drive, and the
* core's conductance follows it, so only the last 40 ns are written.
tran 5p 200n 160n 5p
let v_tank = v(xvco.tank_p) - v(xvco.tank_n)
let i_tank = -i(vshort)
let i_half_p = i(l.xvco.xinductor.l_half_p)
let i_half_n = i(l.xvco.xinductor.l_half_n)
let i_inductor = (i_half_p + i_half_n) / 2
wrdata noise_drive.dat v_tank i_tank i_inductor

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
