* pilot-ring control logic, run by d_cosim from build/cosim (make cosim)

.subckt control_logic CLKG RESET_N PDL D1 D2 D3 D4 D5 D6 L1 LQ L2 CODE0 CODE1 CODE2 READY AMP AWAKE
+ VDD VSS

* input pins, about one cell input each
Cclkg CLKG VSS 2f
Creset RESET_N VSS 2f
Cpdl PDL VSS 2f
Cd1 D1 VSS 2f
Cd2 D2 VSS 2f
Cd3 D3 VSS 2f
Cd4 D4 VSS 2f
Cd5 D5 VSS 2f
Cd6 D6 VSS 2f

Ainputs [CLKG RESET_N PDL D1 D2 D3 D4 D5 D6]
+ [clk_d reset_d pd_d d1_d d2_d d3_d d4_d d5_d d6_d] control_logic_input
Acontrol [clk_d reset_d pd_d d1_d d2_d d3_d d4_d d5_d d6_d]
+ [l1_d lq_d l2_d code0_d code1_d code2_d ready_d amp_d awake_d] control_logic_core
Aoutputs [l1_d lq_d l2_d code0_d code1_d code2_d ready_d amp_d awake_d]
+ [l1_a lq_a l2_a code0_a code1_a code2_a ready_a amp_a awake_a] control_logic_output

* output drive
* The bridge is a stiff source, so each pin gets the on-resistance of a small
* flop's output stage to give the clock driver a realistic edge.
Rl1 l1_a L1 1k
Rlq lq_a LQ 1k
Rl2 l2_a L2 1k
Rcode0 code0_a CODE0 1k
Rcode1 code1_a CODE1 1k
Rcode2 code2_a CODE2 1k
Rready ready_a READY 1k
Ramp amp_a AMP 1k
Rawake awake_a AWAKE 1k

* bridges and logic
* The shim keeps its output history in a static array, so a deck holds one instance only.
.model control_logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p)
.model control_logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)
.model control_logic_core d_cosim simulation="$ROOT/build/cosim/pilot_ring_control.so"
+ delay=100p

.ends control_logic
