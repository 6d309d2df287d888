* Output common-mode correction, a switched-capacitor integrator shared by both halves
.subckt common_mode_correction OUTP OUTN SUMP SUMN VCM P1 P1B P2 P2B PDA PDAB VDD VSS

* supply header, off in power-down
XMHEAD SUPPLY PDA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator inverter, about 5 uA at tt; L = 0.5 for gain above 80 at every corner
XMIN INT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP INT GATE SUPPLY VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCINT GATE INT sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59

* replica at its trip point: the sense capacitors' reference in P2, so the
* integrator's trip point does not become an output common-mode error
XMRN TRIP TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP TRIP TRIP SUPPLY VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrator cleared in power-down
XMCLR GATE PDA INT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense capacitors, 62.5 fF each
* Both dump into the 62.5 fF integrator, which steps by 2 Csense/Cint = 2 times the output CM
* error. The correction returns Ccorr/Cf = 0.5 of that step, so the loop gain is 1.0 a conversion.
XCSP SENSEP_OUT SENSEP_IN sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
XCSN SENSEN_OUT SENSEN_IN sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59

* sense switches
* Every switch here passes a level near mid-rail, where a minimum gate reads about 1 MOhm at
* ss_cold. At 4/8 um the worst is 74 kOhm, 4.6 ns with a sense capacitor.
XTSOP OUTP SENSEP_OUT P2 P2B VDD VSS cm_switch wn=4
XTSON OUTN SENSEN_OUT P2 P2B VDD VSS cm_switch wn=4
XTSVP VCM SENSEP_OUT P1 P1B VDD VSS cm_switch wn=4
XTSVN VCM SENSEN_OUT P1 P1B VDD VSS cm_switch wn=4
XTSRP TRIP SENSEP_IN P2 P2B VDD VSS cm_switch wn=4
XTSRN TRIP SENSEN_IN P2 P2B VDD VSS cm_switch wn=4
XTSGP GATE SENSEP_IN P1 P1B VDD VSS cm_switch wn=4
XTSGN GATE SENSEN_IN P1 P1B VDD VSS cm_switch wn=4

* correction capacitors, one 125 fF unit a side: on VCM outside P2, on the integrator in P2
* The sense step raises the integrator by 2 Csense/Cint times the output CM error, so the
* correction must step the capacitors from VCM up to it to lower the output.
XCCP CORR SUMP sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XCCN CORR SUMN sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XTCI INT CORR P2 P2B VDD VSS cm_switch wn=16 $ 4.6 ns worst at ss_cold with both correction capacitors
XTCV VCM CORR P2B P2 VDD VSS cm_switch wn=16
.ends common_mode_correction

* CMOS switch, on while EN is high
.subckt cm_switch A B EN ENB VDD VSS wn=0.42
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends cm_switch
