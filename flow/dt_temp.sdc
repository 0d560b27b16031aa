current_design dt_temp

# clock from the ring's output buffer
set period 3125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# ports
set async_inputs [get_ports {rst_n pd start tosc}]
set inputs [get_ports {rst_n pd start tosc cal_busy}]
set outputs [get_ports {sel t_a[*] t_b[*] t_done t_busy}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 $outputs
set_max_fanout 8 [current_design]

# cal_busy comes from dt_cal on the same clock; the tag's logic launches START and samples the
# outputs on clk, and takes half a period
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# tosc reaches flops on both CLK edges, so a quarter period leaves each the same room
set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports tosc]
set_output_delay -clock clk -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n, pd, start and tosc may change at any time and only reach synchronisers or the
# asynchronous clear of the reset synchronisers, so they have no hold or removal check
set_false_path -hold -from $async_inputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
