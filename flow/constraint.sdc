# ctrl at 100 MHz on ref_clk
current_design ctrl

create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set register_in  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set register_out [get_ports {reg_rdata[*]}]
set analog_in    [get_ports {rst_n cnt[*] vlo vhi pe}]
set analog_out   [get_ports {band[*] icp[*] tap_en tap[*] p[*] fcnt_en fcnt_clr cp_en pfd_rst div_rstb pd lock cal_done cal_err}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $register_in $analog_in]
set_load 0.02 [all_outputs]

# Register port: the host's registers sit beside ctrl on the same clock tree, so their budgets
# count from the mean arrival of ref at our registers. reg_rdata is combinational from reg_addr.
source /opt/signoff/sdc.tcl
set host [at_mean_arrival ref_clk]
set_input_delay {*}$host -max 2.5 $register_in
set_input_delay {*}$host -min 0.5 $register_in
set_output_delay {*}$host -max 2.0 $register_out
set_output_delay {*}$host -min 0.0 $register_out

# The analog side's flags and the ripple count are asynchronous to ref: pe, vlo and vhi pass two
# flip-flops, rst_n is released through two, and cnt is read two cycles after the count stops.
# They keep a 2 ns bound on the wire to their first register and no hold check.
set_input_delay 0.0 -clock ref_clk $analog_in
set_max_delay 2.0 -ignore_clock_latency -from $analog_in
set_false_path -hold -from $analog_in

# Codes and resets to the analog blocks, which see ref at its pin: 2 ns are left for the wire and
# the receiving cell, within the half period that pfd_rst gets from its falling edge.
set_output_delay -max 2.0 -clock ref_clk $analog_out
set_output_delay -min 0.0 -clock ref_clk $analog_out
