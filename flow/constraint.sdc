current_design ct_ctrl

# The codes are static between configuration writes, so the virtual clock only bounds settling.
# 10 ns stands for a 100 MHz configuration interface, with 30 % of it to the register ahead and
# 30 % to the switches behind.
set period 10.0
set budget [expr {0.3 * $period}]

create_clock -name config -period $period

# ports
set_input_delay $budget -clock config [all_inputs]
set_output_delay $budget -clock config [all_outputs]

# the widest load is the gate of the tap3 switch in ct_dled, about 0.1 pF
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.1 [all_outputs]
