# ============================================================================
# constraint.sdc    timing of goomho_counter, 16 MHz count clock
# ============================================================================
# Units of the sky130_fd_sc_hd Liberty: ns, pF, kOhm.

# count clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]   ;# source jitter
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# input edges
# clk has 1 ns edges through 100 ohm; q, ready and rst_n are given the
# same edge.
# 100 ohm on a 20 fF pin adds 2 ps, so the edge is the transition alone
# (OpenSTA's set_drive would replace the transition, not add to it).
set_input_transition 1.0 [get_ports {clk rst_n q ready}]

# asynchronous inputs
# q and ready are asynchronous to clk and each enters a two-flop
# synchroniser; rst_n is asserted asynchronously and released through the
# two-flop reset synchroniser. None has a clock relation: each keeps a 5 ns
# bound to its first flip-flop and no hold check.
set async_inputs [get_ports {q ready rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs to the MCU on the same clock
# The MCU's input logic and setup take at most 25 ns of the cycle; its
# clock may arrive up to 0.5 ns after ours, so data must hold 0.5 ns past
# the edge. Load: a few MCU gate inputs and their wire.
set outputs [all_outputs]
set_output_delay -max 25.0 -clock clk $outputs
set_output_delay -min -0.5 -clock clk $outputs
set_load 0.05 $outputs
