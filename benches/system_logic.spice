* ----------------------------------------------------------------------------
* system_logic.spice        calibration logic in d_cosim with bridges
* ----------------------------------------------------------------------------

.subckt system_logic vdd vss clk_ref start div4 band0 band1 band2 band3 band4
+ hold done error busy tune_low tune_high

* ----------------------------------------------------------------------------
* Input pin loads
* ----------------------------------------------------------------------------

* Estimated from the typical sky130_fd_sc_hd Liberty pin capacitances. div4
* drives the clock gate and seven flops directly, clk_ref and start one
* buffer each.
cclk_ref  clk_ref  vss  2f
cstart    start    vss  2f
cdiv4     div4     vss  17f

* ----------------------------------------------------------------------------
* Analog to digital
* ----------------------------------------------------------------------------

* in_low and in_high are equal so that a slow edge never passes through an
* unknown state, which Icarus would take as a clock edge.
ainputs [%vd(clk_ref vss) %vd(start vss) %vd(div4 vss)]
+ [d_clk_ref d_start d_div4] logic_input
.model logic_input adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 10p
+ fall_delay = 10p

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

acalibration [d_clk_ref d_start d_div4]
+ [d_band0 d_band1 d_band2 d_band3 d_band4 d_hold d_done d_error d_busy
+ d_tune_low d_tune_high] logic_cosim
.model logic_cosim d_cosim
+ simulation = "$ROOT/build/cosim/system_logic.so"
+ delay      = 10p

* ----------------------------------------------------------------------------
* Digital to analog
* ----------------------------------------------------------------------------

aoutputs [d_band0 d_band1 d_band2 d_band3 d_band4 d_hold d_done d_error d_busy
+ d_tune_low d_tune_high]
+ [%vd(band0 vss) %vd(band1 vss) %vd(band2 vss) %vd(band3 vss) %vd(band4 vss)
+ %vd(hold vss) %vd(done vss) %vd(error vss) %vd(busy vss)
+ %vd(tune_low vss) %vd(tune_high vss)] logic_output
.model logic_output dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ t_rise     = 50p
+ t_fall     = 50p

.ends system_logic
