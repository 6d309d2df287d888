* pilot-ring clock driver: power-down buffers, clock gate and switch phases
* Every gate is static in power-down, so the logic devices use L = 0.25 um: at 0.15 um
* they leaked 5.3 uA at ff and 85 C, more than the whole stage may draw.

.subckt clock_driver CLK PD RESET_N L1 LQ L2 AWAKE CLKG PDL AZ AZB P1 P1B P1E P1EB PQ PQB P2 P2B PDA PDAB
+ VDD VSS

* power-down buffers
* pd_b also feeds the phase gates, so it is twice the unit size.
XMn_pd_b pd_b PD VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_pd_b pd_b PD VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_pd_i pd_i pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_pd_i pd_i pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_pdl PDL pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_pdl PDL pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* analog power-down: PD, or the logic not yet awake
* The logic asserts no phase in reset, and without AWAKE the ring amplifiers' gates would
* float with their input inverters conducting.
XMn_pda_1 PDA pd_b pda_s VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMn_pda_2 pda_s AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMp_pda_1 PDA pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_pda_2 PDA AWAKE VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_sleep_1 sleep pd_b sleep_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_sleep_2 sleep_s AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_sleep_1 sleep pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMp_sleep_2 sleep AWAKE VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_pdab PDAB sleep VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_pdab PDAB sleep VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1

* clock stop: PD or reset
* The clock stops in reset as it does in power-down, because a clock running into a held
* logic drew 31 uA at ff_hot. Neither stop nor run waits for AWAKE, since the clock must
* run for the logic to release it.
XMn_stop_1 stop pd_b stop_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_stop_2 stop_s RESET_N VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_stop_1 stop pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMp_stop_2 stop RESET_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_run run stop VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_run run stop VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* clock buffers
* The first gate is a NAND with run, so a clock that keeps running in power-down or reset
* toggles nothing inside. A release while CLK is high can give CLKG one short first
* pulse, which the logic's release synchronizer absorbs.
* Kept at the unit width: at half width CLKG followed CLK 41 ps later, which the acquisition
* time at ss_hot reads one for one.
XMn_clk_b clk_b CLK clk_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_clk_s clk_s run VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_clk_b clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMp_clk_s clk_b run VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_clk_i clk_i clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_clk_i clk_i clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* stop latch, transparent while CLK is low
XMn_latch_pass latch clk_b stop VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_latch_pass latch clk_i stop VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMn_latch_b latch_b latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.25 ad=0.194 as=0.194 pd=1.92 ps=1.92 m=1
XMp_latch_b latch_b latch VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.389 as=0.389 pd=3.26 ps=3.26 m=1
XMn_hold_1 hold_n latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.25 ad=0.194 as=0.194 pd=1.92 ps=1.92 m=1
XMn_hold_2 latch clk_i hold_n VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.25 ad=0.194 as=0.194 pd=1.92 ps=1.92 m=1
XMp_hold_1 hold_p latch_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.389 as=0.389 pd=3.26 ps=3.26 m=1
XMp_hold_2 latch clk_b hold_p VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.389 as=0.389 pd=3.26 ps=3.26 m=1

* clock gate
* stop also enters the gate directly, so CLKG falls at once. That can only shorten a
* high pulse, never start one, and PDL or RESET_N resets the logic at the same moment.
* CLKG drives one cell input, the root of the logic's clock tree, and its wire, so the gate
* and the CLKG inverter are at half the unit width too.
XMn_enable_1 enable latch VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMn_enable_2 enable stop VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_enable_1 enable_p latch VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMp_enable_2 enable stop enable_p VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_gate_1 gate_n clk_i gate_s VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMn_gate_2 gate_s enable VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_gate_1 gate_n clk_i VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=1
XMp_gate_2 gate_n enable VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=1
XMn_clkg CLKG gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_clkg CLKG gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* phase request inverters
XMn_l1_b l1_b L1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_l1_b l1_b L1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.25 ad=0.603 as=0.603 pd=4.74 ps=4.74 m=1
XMn_lq_b lq_b LQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_lq_b lq_b LQ VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.25 ad=0.603 as=0.603 pd=4.74 ps=4.74 m=1
XMn_l2_b l2_b L2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_l2_b l2_b L2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.25 ad=0.603 as=0.603 pd=4.74 ps=4.74 m=1

* sample request, held off until P2 has fallen
XMn_sample_1 sample l1_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMn_sample_2 sample P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_sample_1 sample_p P2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_sample_2 sample l1_b sample_p VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1

* P1E and P1 fall delays
* Long-channel inverters set the 0.2 ns and 0.5 ns steps after AZ opens.
XMn_late_e1 late_e1 sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_e1 late_e1 sample VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMn_late_e2 late_e late_e1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_e2 late_e late_e1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMn_late_p1 late_p1 sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_p1 late_p1 sample VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.52 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMn_late_p2 late_p late_p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_p2 late_p late_p1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.52 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1

* AZ gate: sample and not PD
XMn_az_g1 az_n sample az_s VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMn_az_g2 az_s pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_az_g1 az_n sample VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.389 as=0.389 pd=3.26 ps=3.26 m=1
XMp_az_g2 az_n pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.389 as=0.389 pd=3.26 ps=3.26 m=1

* P1E gate: (sample or late_e) and not PD
XMn_p1e_g1 p1e_n sample p1e_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_p1e_g2 p1e_n late_e p1e_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_p1e_g3 p1e_s pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_p1e_g1 p1e_p sample VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_p1e_g2 p1e_n late_e p1e_p VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_p1e_g3 p1e_n pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* P1 gate: (sample or late_p) and not PD
XMn_p1_g1 p1_n sample p1_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_p1_g2 p1_n late_p p1_s VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMn_p1_g3 p1_s pd_b VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_p1_g1 p1_p sample VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_p1_g2 p1_n late_p p1_p VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_p1_g3 p1_n pd_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* PQ gate: LQ, P1 fallen, not PD
XMn_quantize_1 quantize lq_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMn_quantize_2 quantize P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMn_quantize_3 quantize pd_i VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_quantize_1 quantize_p1 pd_i VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_quantize_2 quantize_p2 lq_b quantize_p1 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_quantize_3 quantize P1 quantize_p2 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_pq_n pq_n quantize VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_pq_n pq_n quantize VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* P2 fall delay
* P2 must outlast AMP until the next stage has opened its sampling switches, because
* the output stage turns off and the feedback switches dump their charge when P2 falls.
* late_2 follows l2_b through four long-channel inverters, and P2 falls only when both
* are high. PD still ends P2 at once through pd_i.
XMn_late_21 late_21 l2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_21 late_21 l2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMn_late_22 late_22 late_21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_22 late_22 late_21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMn_late_23 late_23 late_22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_23 late_23 late_22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1
XMn_late_24 late_2 late_23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMp_late_24 late_2 late_23 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1

* P2 gate: L2 or its late copy, PQ fallen, not PD
XMn_amplify_1 amplify l2_b amplify_s VSS sky130_fd_pr__nfet_01v8 w=2.08 l=0.25 ad=0.603 as=0.603 pd=4.74 ps=4.74 m=1
XMn_amplify_4 amplify_s late_2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=0.25 ad=0.603 as=0.603 pd=4.74 ps=4.74 m=1
XMn_amplify_2 amplify PQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMn_amplify_3 amplify pd_i VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_amplify_1 amplify_p1 pd_i VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_amplify_2 amplify_p2 l2_b amplify_p1 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_amplify_4 amplify_p2 late_2 amplify_p1 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_amplify_3 amplify PQ amplify_p2 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_p2_n p2_n amplify VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_p2_n p2_n amplify VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* AZ and AZB drivers, about 30 fF each
* Each true output has one stage more than its complement. The complement's first
* stage carries a larger fan-out, which keeps the pair within about one stage.
XMn_az_1 az_1 az_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.25 ad=0.194 as=0.194 pd=1.92 ps=1.92 m=1
XMp_az_1 az_1 az_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.34 l=0.25 ad=0.389 as=0.389 pd=3.26 ps=3.26 m=1
XMn_az_2 az_2 az_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_az_2 az_2 az_1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_az AZ az_2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_az AZ az_2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_azb_1 azb_1 az_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.25 ad=0.302 as=0.302 pd=2.66 ps=2.66 m=1
XMp_azb_1 azb_1 az_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.25 ad=0.603 as=0.603 pd=4.74 ps=4.74 m=1
XMn_azb AZB azb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_azb AZB azb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1

* late copy of p1e_n for P1EB's rise
XMn_p1eb_d p1eb_late p1e_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_p1eb_d p1eb_late p1e_1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1

* P1E and P1EB drivers, about 150 fF each
XMn_p1e_1 p1e_1 p1e_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_p1e_1 p1e_1 p1e_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_p1e_2 p1e_2 p1e_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_p1e_2 p1e_2 p1e_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_p1e P1E p1e_2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=2
XMp_p1e P1E p1e_2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=4

* P1EB rises one stage after P1E falls, and falls with it at the start of P1. The comparators'
* top-plate PMOS stops conducting early in P1EB's rise and their front end tracks through a
* longer time constant than the MDAC's summing node, so with P1EB as early as P1E's complement
* the comparators sampled 0.12 to 0.21 ns before the MDAC. The NAND with the late copy (wide
* stack, so P1EB's edge stays fast) puts them 0.02 to 0.03 ns after it at every corner.
XMn_p1eb_1 p1eb_1 p1e_n p1eb_s VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMn_p1eb_2 p1eb_s p1eb_late VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.25 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=1
XMp_p1eb_1 p1eb_1 p1e_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMp_p1eb_2 p1eb_1 p1eb_late VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_p1eb P1EB p1eb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=2
XMp_p1eb P1EB p1eb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=4

* P1 and P1B drivers, about 400 fF each
XMn_p1_1 p1_1 p1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_p1_1 p1_1 p1_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_p1_2 p1_2 p1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMp_p1_2 p1_2 p1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=2
XMn_p1 P1 p1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=5
XMp_p1 P1 p1_2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=10
XMn_p1b_1 p1b_1 p1_n VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMp_p1b_1 p1b_1 p1_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=2
XMn_p1b P1B p1b_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=5
XMp_p1b P1B p1b_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=10

* PQ and PQB drivers, about 150 fF each
XMn_pq_1 pq_1 pq_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_pq_1 pq_1 pq_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_pq_2 pq_2 pq_1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_pq_2 pq_2 pq_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_pq PQ pq_2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=2
XMp_pq PQ pq_2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=4
XMn_pqb_1 pqb_1 pq_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.25 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1
XMp_pqb_1 pqb_1 pq_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=1
XMn_pqb PQB pqb_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=2
XMp_pqb PQB pqb_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=4

* P2 and P2B drivers, about 300 fF each
XMn_p2_1 p2_1 p2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1
XMp_p2_1 p2_1 p2_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
XMn_p2_2 p2_2 p2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMp_p2_2 p2_2 p2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=2
XMn_p2 P2 p2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=4
XMp_p2 P2 p2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=8
XMn_p2b_1 p2b_1 p2_n VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1
XMp_p2b_1 p2b_1 p2_n VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=2
XMn_p2b P2B p2b_1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=4
XMp_p2b P2B p2b_1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.25 ad=2.088 as=2.088 pd=14.98 ps=14.98 m=8

.ends clock_driver
