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

# 0.1 pF is above the gate of the widest switch that an output drives (tap3 and byp in ct_dled)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.1 [all_outputs]
