Control logic and clock driver
==============================

The control logic counts eight ticks of CLKG per conversion and drives the phase
requests L1, LQ and L2 from flops. The clock driver turns them into the switch phases
with transistor delays, and it holds the power-down path, which acts without the clock.

Logic
-----

rtl/pilot_ring_control.sv holds a two-flop release synchronizer, the tick counter, the
phase flops, CODE and READY. Reset (RESET_N low or PDL high) clears every flop at once.
After release, L1 rises on the third rising edge of CLKG, which starts tick 0.

========= ========== =================================================================
Signal    Ticks      Notes
========= ========== =================================================================
L1        0 to 2     sample request
LQ        3          quantize request
L2, AMP   4 to 7     amplify request, and its copy for the next stage
CODE[2:0] from 5     count of ones among D1 to D6, taken on the edge that starts tick 5
READY     from 5     rises with the third CODE after release, cleared at once by PDL
========= ========== =================================================================

In ngspice the logic runs through d_cosim. ``make cosim`` builds
build/cosim/pilot_ring_control.so with ngspice's vlnggen script and Verilator, from
rtl/pilot_ring_control_cosim.sv, which packs the ports into one input and one output
vector. cells/control_logic.spice holds the bridges (100 ps edges and delays, inputs
switching at vdd/2, outputs at 0 and vdd through 1 kOhm) and the model line. A deck
includes it as ``$ROOT/cells/control_logic.spice``. signoff replaces $ROOT in every
project file that a deck includes, so the model line stays in that file.

Clock driver
------------

PD is buffered to PDA, PDAB and PDL, and it enters the last gate of every phase, so the
phases go low within 1.5 ns whatever the phase (1.42 ns at ss_hot). CLK first meets a
NAND with the inverted PD, so a clock that runs on in power-down toggles nothing inside.
It then passes a latch that is transparent while CLK is low and then an AND with the
latched and the direct power-down, so CLKG is low in power-down and its first edge after
wake is a whole one.

Each phase request is gated by the falling edge of the phase before it: the sample
phases by P2, PQ by P1 and P2 by PQ. The non-overlap therefore follows the actual
switch edges. Two long-channel inverter pairs hold P1E and P1 on after AZ opens.

P2 outlasts AMP. AMP and L2 fall on the same CLK edge, and the next stage takes its sample
when its summing-node switches open shortly after AMP falls. If P2 fell first, the output
stage would turn off and the feedback switches would dump their channel charge onto OUTP
and OUTN while the next stage still tracks them. The P2 gate therefore takes L2 and a copy
of it through four 0.5 um inverters, and falls only when both have fallen. The next P1
waits for P2, so P1 is about 1 ns shorter than before.

Results
-------

From one ``signoff sim`` run of benches/clock.sp at the four corners, on the schematic,
with the logic in d_cosim at 200 MHz and estimated switch loads (P1 400 fF, P2 300 fF,
P1E and PQ 150 fF, AZ 30 fF). These loads predate the larger feedback switches of the
second cut, which add about 250 fF of gate to P2 and P2B. The whole-stage benches carry
the real loads.

================================== ============ ============ ============ ============
Figure                             tt           ss_cold      ss_hot       ff_hot      
================================== ============ ============ ============ ============
P1E fall after AZ (ns)             0.34         0.43         0.43         0.28
P1 fall after AZ (ns)              0.84         1.00         1.10         0.74
PQ rise after P1 fall (ns)         0.55         0.66         0.68         0.47
P2 rise after PQ fall (ns)         0.68         0.82         0.83         0.59
AZ, P1E, P1 rise after P2 (ns)     0.63 to 0.89 0.79 to 1.06 0.78 to 1.10 0.53 to 0.78
Least non-overlap at 10 % (ns)     0.43         0.53         0.53         0.37
Worst 10-90 % edge (ps)            152          187          183          137
P2 low after PD in P2 (ns)         1.19         1.38         1.42         1.06
Highest phase in power-down (mV)   0.0051       0.22         1.3          0.00078
CLKG in power-down (mV)            0.04         0.036        0.051        0.048
================================== ============ ============ ============ ============

The handover to the next stage, from ``signoff sim`` runs of the same bench on
2026-12-20 with the P2 fall delay and the next stage's sampling network on AMP. The next
stage's edge is its summing-node phase at 10 % of VDD, and P2's fall starts at 90 %.

================================== ============ ============ ============ ============
Figure                             tt           ss_cold      ss_hot       ff_hot
================================== ============ ============ ============ ============
Next stage's edge after AMP (ns)   0.12         0.15         0.15         0.11
P2 fall (50 %) after AMP (ns)      1.91         2.33         2.40         1.63
P2 fall start after the edge (ns)  1.73         2.13         2.19         1.47
================================== ============ ============ ============ ============

The row handover asks 1 ns for the last figure, which allows a next stage that samples up to
1 ns later than the bench's.

Not built yet
-------------

The self-checking bench around the model (figure logic.failures) does not exist, so the
logic bench prints unknown_outputs alone.
