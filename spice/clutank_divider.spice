* ----------------------------------------------------------------------------
* clutank_divider.spice     TSPC divide-by-4 for the counter clock
* ----------------------------------------------------------------------------
* Each stage is a true single-phase clock flip-flop whose inverted output
* feeds its own data input. There is no reset, because the counter sees the
* same edge rate from either starting phase.

.subckt clutank_divider vdd vss in out

* ---------------------------------------------------------------- full-rate stage
xfull_p1   full_pstack  full_qb     vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ data, two pfets in series need the width
xfull_p2   full_latch   in          full_pstack  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ clocked, in series with xfull_p1
xfull_n1   full_latch   full_qb     vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ data, one device against two pfets
xfull_p3   full_eval    in          vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ precharge within half a period at 3.4 GHz
xfull_n2   full_eval    full_latch  full_nstack  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the single width
xfull_n3   full_nstack  in          vss          vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the single width
xfull_p4   full_qb      full_eval   vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the feedback and xmid
xfull_n4   full_qb      in          full_ostack  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the single width
xfull_n5   full_ostack  full_eval   vss          vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair, twice the single width

* ---------------------------------------------------------------- clock for the half-rate stage
xmid_n     half_clock   full_qb     vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ isolates the dynamic full_qb
xmid_p     half_clock   full_qb     vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the nfet for equal edges

* ---------------------------------------------------------------- half-rate stage
xhalf_p1   half_pstack  half_qb     vdd          vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_p2   half_latch   half_clock  half_pstack  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_n1   half_latch   half_qb     vss          vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ half the full-rate widths
xhalf_p3   half_eval    half_clock  vdd          vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_n2   half_eval    half_latch  half_nstack  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_n3   half_nstack  half_clock  vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_p4   half_qb      half_eval   vdd          vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_n4   half_qb      half_clock  half_ostack  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths
xhalf_n5   half_ostack  half_eval   vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the full-rate widths

* ---------------------------------------------------------------- output
xout_n     out          half_qb     vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ one flip-flop clock and its wire
xout_p     out          half_qb     vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the nfet for equal edges

* ---------------------------------------------------------------- wiring
cwire_in   in           vss  4f
cwire_fl   full_latch   vss  1.5f
cwire_fe   full_eval    vss  1.5f
cwire_fq   full_qb      vss  2f
cwire_hc   half_clock   vss  3f
cwire_hl   half_latch   vss  1.5f
cwire_he   half_eval    vss  1.5f
cwire_hq   half_qb      vss  2f
cwire_out  out          vss  3f

.ends clutank_divider
