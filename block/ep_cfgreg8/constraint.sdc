# ep_cfgreg8 timing constraints. The three copies' clocks come from one source through three
# trees, so they share a period and the paths between copies (each copy's Q into the other
# copies' feedback voters) are timed as synchronous ones.
current_design ep_cfgreg8

set period 10.0
set io_pct 0.2

create_clock -name clk_a -period $period [get_ports clk_a]
create_clock -name clk_b -period $period [get_ports clk_b]
create_clock -name clk_c -period $period [get_ports clk_c]

# The readback strobe comes from the same source and is high for the second half of the
# period: the latches open once q has settled and close at the edge that loads the register,
# so they hold the value from before that edge, and rb is read at the next rising edge of rdbk.
create_clock -name rdbk -period $period -waveform [list [expr {$period / 2}] $period] [get_ports rdbk]

# Every data input reaches all three copies; it is launched from the same source as the clocks.
set data_in [get_ports {rst_n load_a load_b load_c din[*]}]
set_input_delay [expr {$period * $io_pct}] -clock clk_a $data_in
set_input_delay [expr {$period * $io_pct}] -clock clk_b -add_delay $data_in
set_input_delay [expr {$period * $io_pct}] -clock clk_c -add_delay $data_in

set data_out [get_ports {q[*] qt[*]}]
set_output_delay [expr {$period * $io_pct}] -clock clk_a $data_out
set_output_delay [expr {$period * $io_pct}] -clock clk_b -add_delay $data_out
set_output_delay [expr {$period * $io_pct}] -clock clk_c -add_delay $data_out
set_output_delay [expr {$period * $io_pct}] -clock rdbk [get_ports {rb[*]}]
