# Clock gating of pilot_ring_control (Yosys, after the flow reads the sources)

# The flow's synthesis runs the coarse pass again, which leaves the clock gates alone.
synth -flatten -top $::env(DESIGN_NAME) -run :fine
clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK
