current_design march_bist

create_clock -name clk -period 20.0 [get_ports clk]

set macro_inputs [get_ports {cs we addr[*] din[*]}]
set system_inputs [get_ports {rst_n start}]
set system_outputs [get_ports {busy done fail fail_element[*] fail_addr[*] fail_background}]

# macro pins, against its rising edge: 2 ns setup and 0 ns hold on its inputs, dout valid by 6 ns
set_output_delay -max 2.0 -clock clk $macro_inputs
set_output_delay -min 0.0 -clock clk $macro_inputs
set_input_delay -max 6.0 -clock clk [get_ports {dout[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {dout[*]}]

# the system side gets the same budgets as the macro
set_input_delay -max 6.0 -clock clk $system_inputs
set_input_delay -min 0.0 -clock clk $system_inputs
set_output_delay -max 2.0 -clock clk $system_outputs
set_output_delay -min 0.0 -clock clk $system_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
