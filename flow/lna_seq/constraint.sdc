# lna_seq, 32 MHz from the microcontroller
current_design lna_seq

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Synchronous ports
# The microcontroller's bench takes 20 % of the period (6.25 ns) on each side
# of the block. Its outputs may change right after the clock edge and its
# inputs need no hold time, so both minimum delays are zero.
set port_delay [expr {0.2 * $period}]
set_input_delay -max $port_delay -clock clk [get_ports {count[*]}]
set_input_delay -min 0 -clock clk [get_ports {count[*]}]
set_output_delay -max $port_delay -clock clk [get_ports {en fc}]
set_output_delay -min 0 -clock clk [get_ports {en fc}]

# Asynchronous wake and reset
# Both can change anywhere in the period, so they keep a 5 ns bound into the
# flops, which leaves the synchroniser most of a period to settle, and have no
# hold or removal check. rst_n may release unsynchronised because every flop
# but wake_meta holds its reset value on D until a wake arrives.
set_input_delay 0 -clock clk [get_ports {wake rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {wake rst_n}]
set_false_path -hold -from [get_ports {wake rst_n}]

# Drive and load
# Each output drives one sky130_fd_sc_hd__buf_2 next to the block, and 10 fF
# covers its input and a short route.
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
