bank_cap: differential tank capacitance at 2.45 GHz over the 32 band codes
* ----------------------------------------------------------------------------
* bank_cap.sp               tank capacitance against band code
* ----------------------------------------------------------------------------

.param cm = 1.0 vtune = 0.9
.csparam supply = {vdd}

* supply, bias and tune
vsupply   vdd     0       {vdd}
vbias_p   bias_p  0       {vdd}
vbp       vbp     0       0
vcm_gate  cm_gate 0       0
vtune     tune    0       {vtune}

* band word, static logic levels through 1 kohm
vb0       b0_src  0       0
vb1       b1_src  0       0
vb2       b2_src  0       0
vb3       b3_src  0       0
vb4       b4_src  0       0
rb0       b0_src  b0      1k
rb1       b1_src  b1      1k
rb2       b2_src  b2      1k
rb3       b3_src  b3      1k
rb4       b4_src  b4      1k

* Tank common mode through 10 Meg. A resistor adds nothing to the imaginary
* part of the admittance, so only the DC level depends on its value. With
* the tail off, the NMOS pair's gates on the tank sink the resistors'
* current, and the tank sits near 0.4 V rather than at cm. The MIMs block
* DC, so the bank's steps do not move with it, but the total does.
vcm       cm_src  0       {cm}
rcm_p     cm_src  tank_p  10meg
rcm_n     cm_src  tank_n  10meg

* differential probe, 1 V across the tank
vprobe    tank_p  tank_n  dc 0 ac 1

xcore     vdd  0  bias_p  vbp  cm_gate  tune  b0  b1  b2  b3  b4  tank_p  tank_n  clutank_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank common mode at band 0
op
let tank_cm = 0.5 * (v(tank_p) + v(tank_n))
echo "tank_cm_v = $&tank_cm"

* Results stay in a plot of their own, and each AC plot is dropped once read.
setplot new
set results = $curplot
let code = vector(32)
let c_ff = vector(32)

let band = 0
while band < 32
  let level = supply * (band % 2)
  alter vb0 dc = $&level
  let level = supply * (floor(band / 2) % 2)
  alter vb1 dc = $&level
  let level = supply * (floor(band / 4) % 2)
  alter vb2 dc = $&level
  let level = supply * (floor(band / 8) % 2)
  alter vb3 dc = $&level
  let level = supply * (floor(band / 16) % 2)
  alter vb4 dc = $&level

  ac lin 1 2.45g 2.45g
  let cap = -1e15 * imag(i(vprobe)) / (2 * pi * frequency)
  set ac_plot = $curplot
  setplot $results
  let c_ff[$&band] = real({$ac_plot}.cap)
  destroy $ac_plot
  let band = band + 1
end

setscale code
wrdata bank_cap.dat c_ff

* CPU time of the run, since ngspice's own timer reads wall-clock time
shell tclsh $ROOT/tcl/cpu_seconds.tcl
.endc

.end
