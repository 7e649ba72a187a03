# DWA logic: 40 MHz clock; every register takes the falling edge
current_design modulator_logic

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# level from the quantizer's SR latches, valid 3 ns after the rising edge at the slow corner
set level_ports [get_ports {level[*]}]
set_input_delay -max 3.0 -clock clk $level_ports
set_input_delay -min 0.5 -clock clk $level_ports
set_input_transition 0.2 $level_ports

# reset_n from the start register (dfrtn_1 on the same clock), released after a falling edge
set_input_delay -max 0.9 -clock clk -clock_fall [get_ports reset_n]
set_input_delay -min 0.2 -clock clk -clock_fall [get_ports reset_n]
set_input_transition 0.2 [get_ports reset_n]

# units to the DAC registers (dfrtn_1, falling edge). The output delay covers their setup at the
# slow corner (0.44 ns) plus the inverter that bits 0 to 2 pass first, and the hold side covers
# their hold time (0.18 ns slow, 0.05 ns fast).
set unit_ports [get_ports {units[*]}]
set_output_delay -max 0.8 -clock clk -clock_fall $unit_ports
set_output_delay -min -0.2 -clock clk -clock_fall $unit_ports
set_load 0.005 $unit_ports

# code is d[6:0]: registered, read a half period later by the output buffers
set code_ports [get_ports {code[*]}]
set_output_delay -max 12.5 -clock clk -clock_fall $code_ports
set_output_delay -min 0.0 -clock clk -clock_fall $code_ports
set_load 0.005 $code_ports
