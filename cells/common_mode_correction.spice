* Output common-mode correction, a switched-capacitor integrator shared by both halves
.subckt common_mode_correction OUTP OUTN SUMP SUMN VCM P1 P1B P2 P2B PDA PDAB VDD VSS

* supply header, off in power-down
XMHEAD SUPPLY PDA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias reference
* The resistor sets the current, so it holds at ss_cold: about 2.4 uA at tt and 1.9 uA at
* ss_cold.
XRBIAS SUPPLY NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=450
XMBIAS NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator amplifier, an NMOS pair against VCM
* The tail is twice the reference, at least 3.8 uA at every corner. P1 adds six times the
* reference, because that is where the amplifier recharges the correction capacitors.
XMTAIL TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBOOST BOOST NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBSW TAIL P1 BOOST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN INT GATE TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion, 17 fF on GATE
XMREF MIRROR VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD INT MIRROR SUPPLY VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDIODE MIRROR MIRROR SUPPLY VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCINT GATE INT sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59

* integrator cleared in power-down
XMCLR GATE PDA INT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense capacitors, 62.5 fF each
* Both are reset to VCM in P1 and dump into the 62.5 fF integrator in P2, which falls by
* 2 Csense/Cint = 2 times the output CM error. The correction returns Ccorr/Cf = 0.5 of that
* step, so the loop gain is 1.0 a conversion.
XCSP SENSEP_OUT SENSEP_IN sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
XCSN SENSEN_OUT SENSEN_IN sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59

* sense switches
* Every switch here passes a level near mid-rail, where a minimum gate reads about 1 MOhm at
* ss_cold. At 4/8 um the worst is 74 kOhm, 4.6 ns with a sense capacitor.
XTSOP OUTP SENSEP_OUT P2 P2B VDD VSS cm_switch wn=4
XTSON OUTN SENSEN_OUT P2 P2B VDD VSS cm_switch wn=4
XTSVP VCM SENSEP_OUT P1 P1B VDD VSS cm_switch wn=4
XTSVN VCM SENSEN_OUT P1 P1B VDD VSS cm_switch wn=4
XTSRP VCM SENSEP_IN P1 P1B VDD VSS cm_switch wn=4
XTSRN VCM SENSEN_IN P1 P1B VDD VSS cm_switch wn=4
XTSGP GATE SENSEP_IN P2 P2B VDD VSS cm_switch wn=4
XTSGN GATE SENSEN_IN P2 P2B VDD VSS cm_switch wn=4

* correction capacitors, one 125 fF unit a side: on the integrator in P1, on VCM in P2
* The summing nodes are held in P1, so recharging the capacitors there moves nothing, and the
* correction is a step from a stiff node at the start of P2. CORR floats in PQ, after the
* summing nodes have taken their sample.
XCCP CORR SUMP sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XCCN CORR SUMN sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XTCI INT CORR P1 P1B VDD VSS cm_switch wn=16 $ 4.6 ns worst at ss_cold with both correction capacitors
XTCV VCM CORR P2 P2B VDD VSS cm_switch wn=32 $ half that, so the step is over well before the read
.ends common_mode_correction

* CMOS switch, on while EN is high
.subckt cm_switch A B EN ENB VDD VSS wn=0.42
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends cm_switch
