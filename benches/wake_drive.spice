* Clock and input of the wake benches, shifted by wake_t0
* The deck sets wake_t0, drives node up to 1 once its supplies are up, and releases PD at
* 21 ns + wake_t0, so the logic starts tick 0 on the edge at 32.5 ns + wake_t0. CLK is held low
* for 200 ns in P2 of conversions 7 and 8 to give their settled residues, which wake_post.py
* reads there, then runs again until it stops at 840 ns + wake_t0.
VCLKRUN clk_run 0 pulse(0 {vdd} {2.5n + wake_t0} 100p 100p 2.4n 5n)
VGATE gate 0 pwl(0 1 295n 1 295.1n 0 495n 0 495.1n 1 535n 1 535.1n 0 735n 0 735.1n 1
+ 840n 1 840.1n 0) td={wake_t0}
BCLK clk_src 0 v = v(clk_run) * v(gate)
RCLK clk_src clk 50

* input: residues of +600 and -600 mV in turn, changed about 4 ns into P2 of the conversion before
VSTEP step 0 pwl(0 0.6 57.5n 0.6 58.5n -0.6 97.5n -0.6 98.5n 0.6 137.5n 0.6 138.5n -0.6
+ 177.5n -0.6 178.5n 0.6 217.5n 0.6 218.5n -0.6 257.5n -0.6 258.5n 0.6 460n 0.6 461n -0.6)
+ td={wake_t0}
BINP inp_src 0 v = v(up) * ({vcm} + v(step) / 2)
BINN inn_src 0 v = v(up) * ({vcm} - v(step) / 2)
RINP inp_src inp 50
RINN inn_src inn 50
