# canary-therm search logic constraints

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads
# An output drives one or two kit inverters beside the analog blocks, or a CPU
# register, in either case across a few hundred micrometres of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# The latch decides on the falling edge of clk and its output latch holds the result
# until the next falling edge, so comp is launched by the falling edge. Of the 500 ns
# to the next rising edge, 50 ns are left to the latch and its output driver, whose
# regeneration takes about a nanosecond (spice/comparator.sp).
set_input_delay -clock clk -clock_fall -max 50 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# One-point trim
# offset is static, held in a CPU register. It is timed as a synchronous input that
# leaves half the period to the CPU's side.
set_input_delay -clock clk -max 500 [get_ports {offset[*]}]
set_input_delay -clock clk -min 0 [get_ports {offset[*]}]

# Asynchronous enable
# en clears the logic at once and its rising edge is retimed by two registers, so only
# its spread to the clear pins is bounded and it has no hold check. The input delay
# just gives the port its clock.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Analog controls
# The comparator decides on the falling edge after a change, and a trial settles
# within 72 ns at ss, -20 C and 1.62 V (make settling). The controls are therefore
# required 150 ns ahead of that edge, about twice the settling time.
set analog_controls [get_ports {array[*] trim[*] swap shorted}]
set_output_delay -clock clk -clock_fall -max 150 $analog_controls
set_output_delay -clock clk -clock_fall -min 0 $analog_controls

# Power-down
# The switches release into a settle phase of 96 cycles, so half a period is ample.
set_output_delay -clock clk -max 500 [get_ports power_down]
set_output_delay -clock clk -min 0 [get_ports power_down]

# Results for the CPU
# code, raw and valid are read as registers, with half the period left to the CPU's side.
set cpu_results [get_ports {code[*] raw[*] valid}]
set_output_delay -clock clk -max 500 $cpu_results
set_output_delay -clock clk -min 0 $cpu_results
