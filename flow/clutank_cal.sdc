# ----------------------------------------------------------------------------
# clutank_cal.sdc           band search logic constraints
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set div4_period    1.379
set ref_period     25.0

create_clock -name div4    -period $div4_period [get_ports div4]
create_clock -name clk_ref -period $ref_period  [get_ports clk_ref]

# The gated div4 is declared at the clock gate's output and serves as the
# prescaler clock's master. Otherwise OpenSTA traces the divided clock's
# latency through the enable's register.
create_generated_clock -name gated_div4 -combinational \
    -source [get_ports div4] [get_pins {counter.clock_gate.gate/GCLK}]

# The divided clock is declared on the buffer after the prescaler MSB. On the
# register's own output it stops the clock tree builder.
create_generated_clock -name prescale_clock -divide_by 4 \
    -source [get_pins {counter.clock_gate.gate/GCLK}] -master_clock gated_div4 \
    [get_pins {counter.clock_buffer.buffer/X}]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set data_inputs  [get_ports {target[*]}]
set reset_inputs [get_ports {rst_n start}]
set outputs      [get_ports {band[*] hold busy done error}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk_ref]
set_input_delay  {*}$outside -max 5.0 $data_inputs
set_input_delay  {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n and start are asynchronous and reach only the clears of the two reset
# synchronizers. Their release is bounded and has no removal check.
set_input_delay  {*}$outside 0.0 $reset_inputs
set_max_delay    2.0 -from $reset_inputs
set_false_path   -hold -from $reset_inputs

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

set count_clocks [get_clocks {gated_div4 prescale_clock}]

# run and clear reach div4 through two-flop synchronizers, and so does the
# acknowledge on its way back. Each is bounded by one div4 period and has no
# hold check.
set_max_delay  $div4_period -ignore_clock_latency \
    -from [get_clocks clk_ref] -to [get_clocks div4]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div4]

set_max_delay  $div4_period -ignore_clock_latency \
    -from [get_clocks div4] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks div4] -to [get_clocks clk_ref]

# The count is read only after the acknowledge has fallen, which is at least
# two reference cycles after its last edge, so it is bounded by one reference
# period.
set_max_delay  $ref_period -ignore_clock_latency \
    -from $count_clocks -to [get_clocks clk_ref]
set_false_path -hold -from $count_clocks -to [get_clocks clk_ref]

# ----------------------------------------------------------------------------
# Count reset
# ----------------------------------------------------------------------------

# The prescaler and the upper count are cleared from div4 registers while
# their clocks are stopped, and run rises a reference cycle after the release.
# No gated edge can meet the release, so it is bounded by one div4 period and
# has no removal check.
set_max_delay  $div4_period -ignore_clock_latency \
    -from [get_clocks div4] -to $count_clocks
set_false_path -hold -from [get_clocks div4] -to $count_clocks
