Control logic and clock driver
==============================

The control logic counts eight ticks of CLKG per conversion and drives the phase
requests L1, LQ and L2 from flops. The clock driver turns them into the switch phases
with transistor delays, and it holds the power-down path, which acts without the clock.
The analog blocks run only while the logic runs, so reset holds them in power-down too.

Logic
-----

rtl/pilot_ring_control.sv holds a two-flop release synchronizer, the tick counter, the
phase flops, CODE, READY and AWAKE. Reset (RESET_N low or PDL high) clears every flop at
once. After release, AWAKE rises on the second rising edge of CLKG and L1 on the third,
which starts tick 0. The logic runs while one of the three phase requests is high, so the
run flag is their OR and needs no flop.

Most flops hold for most edges. The synchronizer loads only until the logic runs, and CODE,
the conversion count and READY load only on the edge that starts tick 5. Each group has one
enable, so synthesis can replace it with a clock gate (section Place and route). The tick
counter and the phase flops load on every edge and have no enable.

========= ========== =================================================================
Signal    Ticks      Notes
========= ========== =================================================================
L1        0 to 2     sample request
LQ        3          quantize request
L2, AMP   4 to 7     amplify request, and its copy for the next stage
CODE[2:0] from 5     count of ones among D1 to D6, taken on the edge that starts tick 5
READY     from 5     rises with the third CODE after release, cleared at once by PDL
AWAKE     before 0   the synchronizer's second flop, which lets the analog out of
                     power-down a tick ahead of tick 0, cleared at once by reset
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

PD is buffered to PDL, and it enters the last gate of every phase, so the phases go low
within 1.5 ns whatever the phase (1.42 ns at ss_hot). PDA and PDAB, which put the analog
blocks into power-down, are high and low while PD is high or AWAKE is low.

The clock stops while PD is high or RESET_N is low. CLK first meets a NAND with the
inverse of that stop signal, so a clock that runs on in power-down or reset toggles
nothing inside. It then passes a latch that is transparent while CLK is low and then an
AND with the latched and the direct stop signal, so CLKG is low in power-down and reset
and its first edge after release is a whole one. AWAKE never enters the clock path,
because the clock must run for the logic to raise it. The CLK NAND, its inverter, the
clock gate and the CLKG inverter are at half the unit width, because CLKG drives a single
cell input, the root of the logic's clock tree.

Reset, power-down and wake
--------------------------

Whenever the logic is not running, the analog blocks sit in power-down: with RESET_N low,
with PD high, and after either is released until the release has passed the
synchronizer. The logic asserts no phase in that state. Without the power-down the
auto-zero switches and the gate clamps of the ring amplifiers would be open, their gates
and control gates would float, and the diode-loaded input inverters would conduct.
PD and reset differ only in how the phases end. PD ends them at once in the clock
driver, and reset ends them through the logic's cleared requests.

A release (PD falling with RESET_N high, or RESET_N rising with PD low) goes in this
order:

#. The latch passes the release while CLK is low, and CLKG starts with a whole pulse.
#. The first CLKG edge sets the synchronizer's first flop.
#. The second edge raises AWAKE. PDA falls and PDAB rises, so the deadzone bias, the
   ladder and the correction loop turn on, and the ring amplifiers' clamps let go.
#. The third edge starts tick 0 (L1), one tick after AWAKE.

If CLK is stopped at the release, nothing moves until it runs, and the analog stays in
power-down meanwhile. The reset bench (benches/reset.sp) holds the whole stage in reset
with CLK running and then releases PD with CLK stopped, and row reset_current takes the
worse supply plus reference current of the two states at ff_hot (5 uA, the same limit as
power-down).

Phase order
-----------

Each phase request is gated by the falling edge of the phase before it: the sample
phases by P2, PQ by P1 and P2 by PQ. The non-overlap therefore follows the actual
switch edges. Two long-channel inverter pairs hold P1E and P1 on after AZ opens.

P1EB rises one stage after P1E falls, so the comparators' top plates let go just after the
MDAC's summing nodes. P1B has one stage fewer than P1, so it switches about a stage ahead of
P1 at both ends of the sampling phase.

P2 outlasts AMP. AMP and L2 fall on the same CLK edge, and the next stage takes its sample
when its summing-node switches open shortly after AMP falls. If P2 fell first, the output
stage would turn off and the feedback switches would dump their channel charge onto OUTP
and OUTN while the next stage still tracks them. The P2 gate therefore takes L2 and a copy
of it through four 0.5 um inverters, and falls only when both have fallen. The next P1
waits for P2, so P1 is about 1 ns shorter than before.

Results
-------

The clock testbench (benches/clock.sp) runs the whole stage of cells/pilot_ring.spice with its
logic in d_cosim, its inputs at VCM and the next stage on AMP, so every phase drives the gates
of the stage's own switches (MDAC, six comparators, both ring amplifiers, deadzone bias,
correction and ladder) and the estimated wire loads of the top level. It runs two conversions,
power-down in P2 and in P1 and the releases in between (185 ns), and reads the second
conversion. The figures below come from the CI run of 2026-12-21 on commit cceab7a, with the
ring amplifiers extracted from their layout (capacitance only) and every other block a
schematic.

================================== ============ ============ ============ ============
Figure                             tt           ss_cold      ss_hot       ff_hot
================================== ============ ============ ============ ============
P1E fall after AZ (ns)             0.34         0.44         0.44         0.28
P1 fall after AZ (ns)              0.82         0.97         1.06         0.71
PQ rise after P1 fall (ns)         0.50         0.60         0.62         0.43
P2 rise after PQ fall (ns)         0.65         0.78         0.80         0.57
AZ, P1E, P1 rise after P2 (ns)     0.63 to 0.87 0.80 to 1.03 0.78 to 1.07 0.53 to 0.77
Least non-overlap at 10 % (ns)     0.42         0.51         0.51         0.35
Worst 10-90 % edge (ps)            237          293          281          211
P2 low after PD in P2 (ns)         1.11         1.26         1.40         1.00
Highest phase in power-down (mV)   0.29         2.1          7.4          0.23
CLKG in power-down (mV)            0.069        0.061        0.086        0.081
================================== ============ ============ ============ ============

The 10-90 % edges at the switch gates, rise and fall in ps, from the same runs:

========= ============ ============ ============ ============
Phase     tt           ss_cold      ss_hot       ff_hot
========= ============ ============ ============ ============
AZ        129, 84      164, 86      153, 109     111, 84
AZB       132, 96      167, 97      162, 125     117, 97
P1        132, 107     153, 115     157, 129     124, 104
P1B       237, 139     293, 134     281, 178     211, 149
P1E       84, 64       95, 66       105, 79      80, 63
P1EB      90, 76       104, 77      110, 95      83, 76
PQ        75, 61       85, 64       94, 75       72, 61
PQB       81, 62       90, 64       100, 78      76, 62
P2        111, 78      129, 83      132, 97      105, 79
P2B       130, 93      155, 95      160, 120     122, 99
========= ============ ============ ============ ============

Every edge but P1B's rise is under 200 ps. P1B rises in 237 ps at tt and 293 ps at ss_cold,
which stands in signoff/pending (clock_bench_loads). In power-down every phase stays within 8 mV
of ground, so the switches it drives are off.

The handover to the next stage, from the same runs. The next stage's edge is its
summing-node phase at 10 % of VDD, and P2's fall starts at 90 %.

================================== ============ ============ ============ ============
Figure                             tt           ss_cold      ss_hot       ff_hot
================================== ============ ============ ============ ============
Next stage's edge after AMP (ns)   0.17         0.20         0.20         0.15
P2 fall (50 %) after AMP (ns)      1.88         2.31         2.37         1.61
P2 fall start after the edge (ns)  1.67         2.06         2.12         1.42
================================== ============ ============ ============ ============

The row handover asks 1 ns for the last figure, which allows a next stage that samples up to
1 ns later than the bench's.

The testbench used to drive fixed capacitors (P1 and P1B 400 fF, P2 and P2B 300 fF, P1E, P1EB,
PQ and PQB 150 fF, AZ and AZB 30 fF). On the stage's own switches P1B carries the most gate,
most of it the PMOS sampling switches of the MDAC and the comparators, so its rise is the slow
edge. A P1B driver with its final PMOS at 0.15 um, rising only once P1's pre-driver had switched,
met the target in the same testbench (2026-12-21, commit 6c73c0e, tt from a copy of the generated
deck run with ngspice and ss_cold from ``signoff sim``):

================================== ============ ============ ============ ============
Figure                             tt, as is    tt, faster   ss_cold,     ss_cold,
                                                P1B          as is        faster P1B
================================== ============ ============ ============ ============
P1B rise (ps)                      237          126          291          148
P1B fall (ps)                      138          137          134          134
P1 fall (ps)                       107          108          116          110
P1 fall after AZ (ns)              0.82         0.86         0.97         1.03
P1 rise after P2 (ns)              0.87         0.93         1.03         1.09
P1E fall after AZ (ns)             0.34         0.34         0.44         0.44
P2 fall start after the edge (ns)  1.69         1.69         2.07         2.07
================================== ============ ============ ============ ============

It was not kept, because settling at ss_cold went from 0.146 % to 0.211 % with it, over the
row's 0.2 % (Design notes, Control logic and clock driver).

CLKG follows CLK by 0.26 ns at tt on rising edges, from copies of the former testbench with the
driver's supplies split and 10 fF on CLKG (uncommitted, 2026-12-21). With the CLK NAND and its
inverter at half width as well, it followed by 0.30 ns, and the acquisition time at ss_hot grew
from 11.94 to 11.97 ns against its 12 ns row, so those two gates keep the unit width. Every
phase follows CLKG.

Logic bench
-----------

tests/logic/logic_tb.sv runs the stage model (rtl/model/pilot_ring_model.sv), which holds
the control logic unchanged, with an ideal parameter file (tests/cases/logic/ideal.params:
gain 4, ideal levels and thresholds, no error terms). The bench judges the logic and the
relation between the model's decisions and CODE, not the model's analog numbers. It counts
the CLK edges since each release, derives from that count what every output must show, and
compares 1 ns after each rising edge and 1 ns before the next one. Each conversion takes the
next of seven input levels, one inside each decision segment, so every code comes up.

The stimulus goes through an ordinary run of ten conversions, PD asserted 2 ns into each of
the eight ticks, a 2 ns PD pulse between two edges, reset in tick 1 and in tick 6, and PD with
CLK stopped, released before CLK runs again. The checks fall into groups:

=============== =========================================================================
Group           Checks
=============== =========================================================================
phase_state     each phase request against the tick, twice a tick
phase_order     sample for 3 ticks, then quantize for 1, then amplify for 4, then sample
phase_overlap   no two phase requests high together, after every change
amp             AMP equal to the amplify request, after every change and twice a tick
awake           AWAKE from the second edge after release
code            CODE equal to the count of ones in the decisions on the edge that starts
                tick 5, and held until the same edge of the next conversion
code_coverage   every code from 0 to 6 registered at least once
ready           READY from the third CODE after release
clear           every output low 0.1 ns after PD or RESET_N is asserted, whatever the tick
wake            AWAKE on the second edge and tick 0 on the third after each release
clock_stopped   every output low in PD with CLK stopped, and after the release until CLK runs
residue_clear   the model's residue at 0 V at the end of every power-down and reset
=============== =========================================================================

Every failed check prints one line with its group and time. A group in which no check ran
counts as a failure too. tests/logic/run_logic.py runs this bench and the reset test
(tests/logic/reset_tb.sv) and prints both figures, ``unknown_outputs`` and ``failures``, for
the ``logic`` bench. Any compile error, ``$fatal`` or run-time error of vvp stops the script
with no figures.

Place and route
---------------

scripts/logic_flow.sh runs pilot_ring_control through the stock OpenROAD flow scripts of the
kit (sky130hd) with flow/config.mk and flow/constraint.sdc, and writes everything under the
folder that it is given. ``make logic-flow`` runs it into build/flow. The design has 13 flops,
two clock gates and about 90 cells on an 80 um square die, and the logic_flow bench takes about
2 CPU minutes.

Three settings of flow/config.mk keep the clock cheap:

* flow/clock_gating.tcl runs Yosys's clockgate pass after the flow reads the sources, so
  each enable group above gets one sky130_fd_sc_hd__dlclkp_1 and its flops lose their
  feedback muxes.
* flow/clock_root.tcl puts one clkbuf_2 on CLK before CTS. TritonCTS skips a clock net that
  already has a clock buffer, and CTS_ARGS names only clk, so that buffer is the whole tree
  and the clock gates drive their flops directly. TritonCTS's own tree put two levels of
  buffers on every net, gated ones too.
* The port buffers are buf_1. By default buffer_ports takes the kit's delay cell
  clkdlybuf4s15_1, which draws more on every decision and phase request.

The SDC clocks CLK at 200 MHz with 0.1 ns of uncertainty and derates every cell and wire by
5 % (1.05 late, 0.95 early). The decisions arrive 2 ns after the edge at most and 0.3 ns at
least. Every output has 2 ns of the tick left for the clock driver or the next stage. RESET_N
and PD are false paths, because they clear the flops asynchronously while CLKG is held low.
Every output sees 10 fF, which covers a phase request's inverter in the clock driver with its
wire. AWAKE sees 50 fF, the gates of the clock driver's power-down logic.
The flow repairs both corners at once with a hold margin of 0.1 ns.

========= ================================= =====================================
Use       Liberty view                      Why
========= ================================= =====================================
slow      ss, 1.60 V, 100 C                 the nearest view below the specification's 1.71 V
fast      ff, 1.95 V, -40 C                 the nearest view above 1.89 V, at the cold end
power     tt, 1.80 V, 25 C                  the typical corner of the active power row
leakage   ff, 1.95 V, 100 C                 the nearest view to the fast corner at 85 C
========= ================================= =====================================

The logic_flow bench (benches/logic_flow.py) runs the flow in its own folder and then reads
the routed design. ``violations`` is the sum of the detailed router's last count, the items
of KLayout's DRC of the final GDS (the flow's stock deck, run on one thread), the antenna
violations of check_antennas and the signal nets without wires. OpenSTA loads one Liberty view
at a time with the flow's extracted parasitics (OpenRCX) and the SDC above. The power comes from
a gate-level simulation of the routed netlist with the kit's cell models (flow/activity_tb.v):
28 conversions after READY at 200 MHz. The decisions are low in P1 and set in PQ to the next
code each conversion, as the comparators' output latches reset low in P1. The leakage is taken
from the same activity, so it holds for the states of the running logic. A copy of the
simulation with RESET_N held low after READY (uncommitted, same day) gave 516 nA in place of
481 nA, so the reset state leaks about 7 % more.

Figures from ``signoff sim signoff/pilot_ring.toml logic_flow --corner tt`` on 2026-12-21 with
the clock gates and the single clock buffer (the design as committed), on the routed layout
with extracted parasitics:

=================================== ============
Figure                              Value
=================================== ============
violations                          0
setup slack, slow (ns)              0.724
hold slack, slow (ns)               0.360
setup slack, fast (ns)              2.081
hold slack, fast (ns)               0.194
active power at tt, 200 MHz (uW)    143
leakage at ff, 1.95 V, 100 C (nA)   481
=================================== ============

The active power is inside the 0.17 mW that the active power row leaves the logic (Design
notes, Control logic and clock driver). OpenSTA's report_power on the same run splits it as
follows:

=========================================================== ==========
Part                                                        uW at tt
=========================================================== ==========
tick counter and phase flops (5, clocked on every edge)     64
gated flops (8)                                             7
clkbuf_2 at the clock root, with the net it drives          22
clock gates (2)                                             13
combinational cells and port buffers                        37
=========================================================== ==========

The five flops that load on every edge and the clock net that reaches them are most of what
is left. The leakage adds about 0.5 uA to the power-down current.
