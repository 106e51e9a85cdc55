# sar_ctrl on dvdd (1.14 to 1.26 V). Read by the flow before the clock tree and again after it
# (post_cts.tcl sets ::clock_tree_built), when the port budgets count from the registers' mean
# clock arrival.
current_design sar_ctrl

# Timed at 4 MHz (400 kS/s). Every budget below is a fraction of the period or a fixed time, so
# slack at 250 ns also holds at the 2 MHz clock.
set clk_period 250
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Ports are driven by a kit buffer and load one of about the same size, clocks alike.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every cell and net delay, at both Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# en and rst_n come from the host's registers on the same clock: a fifth of the period at most.
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {en rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {en rst_n}]

# cmp: the comparator decides on clk's falling edge (its clock is clk inverted) and the SR latch
# holds the decision until the next falling edge; 20 ns covers resolution, latch and level-down.
set_input_delay {*}$outside -clock_fall -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports cmp]

# sdo, sdo_frame, data and eoc are taken by the host's registers on the next rising edge.
set host_outputs [get_ports {sdo sdo_frame data[*] eoc}]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# dac and sample step the analog part, whose DAC settles over the half period up to the comparator's
# falling-edge strobe (the settle bench); the controller may take 10 ns of it after the rising edge.
set analog_outputs [get_ports {dac[*] sample}]
set_output_delay {*}$outside -max [expr {$clk_period - 10.0}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
