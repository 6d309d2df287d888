* Ring amplifier half: auto-zeroed input inverter, current-starved middle stage with a dynamic deadzone, inverter output
.subckt ring_amplifier IN OUT VDZN VDZP AZ AZB PQB P2 P2B PDA VDD VSS

* local phase inverters
* The port list carries only PQB and PDA, so PQ (VCP precharge) and PDAB (VCP clamp) are made here.
xpqp PQ PQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic
xpqn PQ PQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdp PDAB PDA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn PDAB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* offset capacitor
xcoff GATE IN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, auto-zero kT/C; met3 bottom plate on the driven summing node

* input inverter
xm1p FIRST GATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 9 uA at the trip point at ss_cold, 84 uA at tt
xm1n FIRST GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ equal to m1p: trip point near 0.8 V

* diode load on the first stage
* A diode-connected copy of the inverter at 0.42 of its width holds the first-stage gain to about
* the width ratio at every corner, so the FIRST pole stays clear of a 100 MHz crossover at ss_cold.
* The loop's gain comes from the long output stage instead. The foot opens in power-down.
xdlp FIRST FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=1.88 l=0.15 ad=0.545 as=0.545 pd=4.34 ps=4.34
xdln FIRST FIRST DFOOT VSS sky130_fd_pr__nfet_01v8 w=1.88 l=0.15 ad=0.545 as=0.545 pd=4.34 ps=4.34
xdls DFOOT PDAB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auto-zero switch and power-down clamp
xazn FIRST AZ GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near 0.8 V both halves are weak at ss_cold, so both are wide
xazp FIRST AZB GATE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpd GATE PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the gate at VSS in power-down

* NMOS-starved inverter to the output PMOS gate
xm2p PGATE FIRST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up copy of the replica PMOS in the bias
xm2n PGATE FIRST NTAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider than m2p, so PGATE trips low and the output devices overlap when settled
xm2s NTAIL CTRLN NGAP VSS sky130_fd_pr__nfet_01v8 w=28.56 l=0.5 ad=8.28 as=8.28 pd=57.7 ps=57.7 $ 7.1 times the bias diode, in triode when settled: its resistance sets the output overlap, about 7 uA at ss_cold
xm2g NGAP P2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.51 as=1.51 pd=11 ps=11 $ opens the pull-down outside P2 so the hold switch has no fight in PQ

* PMOS-starved inverter to the output NMOS gate
xm3g PGAP P2B VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.02 as=3.02 pd=21.4 ps=21.4 $ opens the pull-up outside P2 so the hold switch has no fight in PQ
xm3s PTAIL CTRLP PGAP VDD sky130_fd_pr__pfet_01v8 w=57.12 l=0.5 ad=16.56 as=16.56 pd=114.8 ps=114.8 $ 7.1 times the bias diode, the PMOS twin of m2s
xm3p NGATE FIRST PTAIL VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider than m3n, so NGATE trips high
xm3n NGATE FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down copy of the replica NMOS in the bias

* output inverter
xm4p OUT PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.3 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ twice the minimum length for the loop's DC gain, wide enough to slew 300 uA at ss_cold
xm4n OUT NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the PMOS slew current

* output stage held off outside P2
xm5p PGATE P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold switch, no contention since the pull path is open
xm5n NGATE P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCN network
xcn1 CTRLN AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the gate only needs holding
xcn2 CTRLN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn3 CTRLN PQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the starving gate within PQ
xcn4 CTRLN P2 RDZN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes VDZN (0.7 V) at ss_cold with 1 V of gate drive, so it is wide
xcn5 CTRLN P2B RDZN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the start of the release from VDD
xrdzn RDZN VDZN VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kOhm; C_dz is the starving gate alone, so each P2 dumps less charge into VDZN

* VCP network
xcp1 CTRLP AZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcp2 CTRLP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcp3 CTRLP PQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp4 CTRLP P2 RDZP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VDZP sits low, so the NMOS carries the end of the release
xcp5 CTRLP P2B RDZP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdzp RDZP VDZP VSS sky130_fd_pr__res_high_po w=0.69 l=23 $ about 11 kOhm, C_dz is the starving gate alone
.ends ring_amplifier
