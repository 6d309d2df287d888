# Timing of pilot_ring_control
current_design pilot_ring_control

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Decisions are frozen when PQ falls, about 1 ns after the edge that starts tick 4, and
# they move again only after P1 or PQ rises, which trails its edge by more than 0.3 ns.
set_input_delay -max 2.0 -clock clk [get_ports {decision[*]}]
set_input_delay -min 0.3 -clock clk [get_ports {decision[*]}]

# RESET_N and PD clear every flop asynchronously, and the clock driver holds CLKG low
# while either is asserted and for the latch's half cycle after release, so they have no
# timed relation to clk.
set_false_path -from [get_ports {reset_n power_down}]

# The phase requests drive the clock driver, which needs 2 ns of the tick for its own
# delay and the switches' edges. CODE, READY and AMP leave the macro with the same budget.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Every cell and wire is 5 % slower on late paths and 5 % faster on early ones.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive and load at the macro's edge
# A phase request drives one inverter of the clock driver (about 8 fF with its wire), and
# CODE, READY and AMP leave the macro. AWAKE drives the clock driver's power-down gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_load 0.05 [get_ports awake]
