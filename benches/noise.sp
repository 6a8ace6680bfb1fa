noise: phase noise at 1 MHz from 2.45 GHz, tank and bias paths
* ----------------------------------------------------------------------------
* noise.sp                  tank noise, bias noise and their sensitivities
* ----------------------------------------------------------------------------

.include $ROOT/spice/clutank_vco.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* band 20 at mid-rail holds 2.45 GHz at typical
.param band = 20

* Steps of the bias lines in the stepped run
.param bias_level = 15u
.param gate_level = 3u

* ---------------------------------------------------------------- oscillator
* en is high from the start. hold stays high through the Leeson runs, which
* read the settled tank. It falls 300 ns into the stepped runs, so cm_ref
* is filtered as in lock, and it is low at the operating point of each
* .noise at 1 MHz.
.param hold_at = 1
xfixture   vdd  en  hold  out_p  div4  fixture  hold_level=0  hold_fall={hold_at}
xband      b0  b1  b2  b3  b4  band_word  band={band}
xvco       vdd  0  en  hold  tune  b0  b1  b2  b3  b4  out_p  out_n  div4  clutank_vco
vtune      tune_src  0  {vdd / 2}
rtune      tune_src  tune  500
ctune      tune      0     10p

* start-up kick, about 0.5 mV across the tank
ikick      xvco.tank_n  xvco.tank_p  pulse(0 10u 10p 10p 10p 80p)

* ---------------------------------------------------------------- sensitivity steps
* A logic step through 0.5 pF lifts the filtered cm_ref by charge sharing,
* 36 to 44 mV, at 500 ns, as in the cm_loop bench. 15 uA into the tail's
* mirror diode lifts the tail gate by about 10 mV at 750 ns, and 3 uA into
* vbp, behind the replica's 7.2 kohm, lifts the pair gates' bias by about
* 20 mV at 1000 ns. The common mode's noise in band 16 and its
* sensitivities to the supply and the swing are benches/noise_cm.sp.
vref_step  ref_src     0  dc 0 ac 1 pwl(0 0 500n 0 501n 1.0)
rref_step  ref_src     ref_inject  1k
cref_step  ref_inject  xvco.cm_ref  0.5p
ibias_step 0  xvco.bias_p  pwl(0 0 750n 0 751n {bias_level})
igate_step 0  xvco.vbp     pwl(0 0 1000n 0 1001n {gate_level})

* ---------------------------------------------------------------- noise probes
* Mean of the PMOS gates, where vbp and the gate resistors all
* arrive. Inner nets of the drawn core carry their extracted names.
egate_p    gate_half  0          xvco.xcore.xgm_pgate_p  0  0.5
egate_n    gate_cm    gate_half  xvco.xcore.xgm_pgate_n  0  0.5

* A copy of the whole tail sees the core's own gate, drain and supply
* through ideal buffers. Its drain noise referred to vtail_in is the
* tail gate's noise plus the tail's own channel noise.
etail_g    tail_gate    0  xvco.bias_p          0  1
etail_d    tail_drain   0  xvco.xcore.xgm_top   0  1
etail_s    tail_supply  0  vdd                  0  1
vtail_in   tail_in      tail_gate    dc 0 ac 1
vtail_i    tail_supply  tail_source  0
xtail_copy tail_drain  tail_in  tail_source  tail_source  sky130_fd_pr__pfet_01v8_lvt
+          w=3000  l=0.5  nf=600
+          ad=435  as=439.35  pd=3174  ps=3205.74
htail_i    tail_noise  0  vtail_i  1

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

* ---------------------------------------------------------------- tank noise
* The short holds the pairs at zero differential drive, so the analysis
* sees no regeneration. A save list would leave it nothing to save. This is
* the first noise analysis of the deck, so its spectrum is plot noise1.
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

* ---------------------------------------------------------------- noise at 1 MHz
* At the operating point, with hold low as in lock and the tank still. A
* single point leaves no integrated plot, so each analysis' own plot is
* current when its totals and devices are written. The last argument, one
* point a summary, makes ngspice keep each device's part.
alterparam hold_at = -1
reset
option sparse
noise v(xvco.ct) vref_step lin 1 1meg 1meg 1
print all > noise_ct.txt
noise v(xvco.bias_p) vref_step lin 1 1meg 1meg 1
print all > noise_bias_p.txt
noise v(gate_cm) vref_step lin 1 1meg 1meg 1
print all > noise_gate.txt
noise v(tail_noise) vtail_in lin 1 1meg 1meg 1
print all > noise_tail.txt

* ---------------------------------------------------------------- bias sensitivities
* Free run in band 20: 500 ns to settle, then cm_ref, the tail gate and the
* pair gates' bias each stepped and held 250 ns. 20 ps suffices, since only
* the frequency's changes are read, and the trapezoidal rule's 0.8% shortfall
* at that step scales them by as much.
alterparam hold_at = 300n
reset
option sparse
delete all
save v(xvco.tank_p) v(xvco.tank_n) v(xvco.ct) v(xvco.bias_p) v(gate_cm)
tran 20p 1250n 300n 20p
let diff = v(xvco.tank_p) - v(xvco.tank_n)
let cm = v(xvco.ct)
let bias_p = v(xvco.bias_p)
let gate = v(gate_cm)
wrdata noise_lock.dat diff cm bias_p gate

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
