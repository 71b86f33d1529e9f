# Search logic constraints

# 200 MHz DAC clock
create_clock -name clk -period 5.0 [get_ports clk]

# Drivers and loads in the top cell
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n decision}]

# Every output drives a buf_2 beside the block
set_load 0.005 [all_outputs]

# The sensor fires on CLK ahead of the clock buffer, so DECISION can change right at the edge. Its latch and buf_2 get 1 ns to settle it.
set_input_delay -clock clk -max 1.0 [get_ports decision]
set_input_delay -clock clk -min 0.0 [get_ports decision]

# The sensor retimes these on the falling edge of CLK, which leads clk by the clock buffer (0.19 ns at ss_cold). Its buf_2, the wire and the latch's setup take the rest.
set sensor_outputs [get_ports {sense_enable autozero strobe_enable}]
set_output_delay -clock clk -clock_fall -max 0.6 $sensor_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $sensor_outputs

# Trim code and CAL_DONE through buf_2 to static drivers and the pin
set static_outputs [get_ports {trim[*] trim_half done}]
set_output_delay -clock clk -max 1.0 $static_outputs
set_output_delay -clock clk -min 0.0 $static_outputs

# SWAP changes with the trial code just after a rising edge and then holds for the whole trial. The sensor first holds its exchanged inputs at the next rising edge, so SWAP gets the trim bits' 1 ns for its buf_2, the wire and the sensor's input switches.
set_output_delay -clock clk -max 1.0 [get_ports swap]
set_output_delay -clock clk -min 0.0 [get_ports swap]

# RST_N comes from a pin with no clock. Bound the reset net to half a period and leave removal unchecked.
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
