# One clock buffer for pilot_ring_control (OpenROAD, before CTS)

# TritonCTS skips a clock net that already has a clock buffer, and CTS_ARGS names only
# clk, so it leaves this buffer as the whole tree and the gated nets unbuffered.
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -net clk -buffer_name clock_root
