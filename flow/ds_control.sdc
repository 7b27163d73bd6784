# Sequencer constraints
current_design ds_control

set period 4.0
create_clock -name clk -period $period [get_ports clk]

# Port delays
# stopped is launched by a window flop on the same clock edge, so its delay is that flop's
# clock-to-Q and a buffered wire, about a quarter of the period at the slow corner.
# comp and rst_n are asynchronous. They get the same delay, which keeps their wires to the
# synchroniser and to the reset pins short.
# The outputs drive the analog switches and a readout flop, so a quarter of the period is left
# for their wires and setup.
set io_delay [expr {0.25 * $period}]
set_input_delay $io_delay -clock clk [get_ports {rst_n stopped comp}]
set_output_delay $io_delay -clock clk [all_outputs]

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
