# CLOCKS
# fb's shortest cycle is 10.5 ns at 380 MHz with N = 4; 9.5 ns covers it with margin.
create_clock -name clk_ref -period 20 [get_ports clk_ref]
create_clock -name fb -period 9.5 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set ref_inputs  [get_ports {addr[*] wdata[*] we}]
set ref_outputs [get_ports {rdata[*] band[*] trim[*] hold hsel[*] en oen req lock lol cal_fail cfg_err}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk_ref -max 4 $ref_inputs
set_input_delay -clock clk_ref -min 0 $ref_inputs
set_output_delay -clock clk_ref -max 4 $ref_outputs
set_output_delay -clock clk_ref -min 0 $ref_outputs

# The mmd counts a word that changes from 0.19 ns after fb to 0.09 ns before its next edge, so
# ndiv must settle between 0.3 ns after fb and 1 ns before the next edge.
set_output_delay -clock fb -max 1.0 [get_ports {ndiv[*]}]
set_output_delay -clock fb -min -0.3 [get_ports {ndiv[*]}]

# RESET
# rst_n reaches only the reset pins of the three release synchronisers.
set_false_path -from [get_ports rst_n]

# SYNCHRONISERS
# The first flop of each two-flop synchroniser may resolve late, so its input is not timed.
set_false_path -from [get_clocks clk_ref] -to [get_pins {
  u_fbdom.control_0*/D
  u_count.win_sync[0]*/D
  u_count.ack_sync[0]*/D
}]
set_false_path -from [get_clocks fb] -to [get_pins {
  u_count.frozen_sync[0]*/D
  u_count.activity_sync[0]*/D
  u_regs.tri_min_sync[0]*/D
}]

# HELD WORDS
# The REF domain changes these words only while the fb domain does not use them, and they pass
# one flop. They are bounded by the capturing period so that every bit lands before the
# synchronised control that releases them.
set_max_delay 9.5 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {
  u_fbdom.carrier*/D
  u_fbdom.step_in*/D
  u_fbdom.half_in*/D
  u_fbdom.lag_in*/D
}]
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {
  u_fbdom.carrier*/D
  u_fbdom.step_in*/D
  u_fbdom.half_in*/D
  u_fbdom.lag_in*/D
}]

# The count is frozen at least a REF cycle before the synchronised flag lets REF read it.
set_max_delay 20 -ignore_clock_latency -from [get_clocks fb] -to [get_pins {u_count.count*/D}]
set_false_path -hold -from [get_clocks fb] -to [get_pins {u_count.count*/D}]

# REQUEST
# In lock REF's falling edge samples the request toggle at least 4.5 ns from any fb edge. The
# bound keeps 0.5 ns of that window for the two clock trees.
set_max_delay 4 -ignore_clock_latency -from [get_clocks fb] -to [get_pins {req_fall*/D}]
set_false_path -hold -from [get_clocks fb] -to [get_pins {req_fall*/D}]
