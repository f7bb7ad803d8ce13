# hs_wake_seq timing at 200 MHz

current_design hs_wake_seq

# clock
# sclk is CLK OR PD from hs_pdctl, so its edges follow the macro's CLK by one gate delay.
set period 5.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.10 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [get_ports ready]

# inputs from the CLK domain
# PD, RST_N and WK are launched by kit flops on CLK. The earliest arrival is a dfxtp_1 CLK to Q
# at the fast corner (0.17 ns) less the OR gate that delays sclk behind CLK. PD and RST_N reach
# only the clears, so their timing is the flops' recovery and removal.
set inputs [get_ports {pd rst_n wk[*]}]
set_input_delay -clock sclk -max 1.00 $inputs
set_input_delay -clock sclk -min 0.05 $inputs

# READY to the macro's control and the pin
# The capturing flops sit on CLK, ahead of sclk, so the setup budget carries that offset.
set_output_delay -clock sclk -max 1.00 [get_ports ready]
set_output_delay -clock sclk -min 0.00 [get_ports ready]
