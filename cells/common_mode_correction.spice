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
XTSOP OUTP SENSEP_OUT P2 P2B VDD VSS cm_switch
XTSON OUTN SENSEN_OUT P2 P2B VDD VSS cm_switch
XTSVP VCM SENSEP_OUT P1 P1B VDD VSS cm_switch
XTSVN VCM SENSEN_OUT P1 P1B VDD VSS cm_switch
XTSRP TRIP SENSEP_IN P2 P2B VDD VSS cm_switch
XTSRN TRIP SENSEN_IN P2 P2B VDD VSS cm_switch
XTSGP GATE SENSEP_IN P1 P1B VDD VSS cm_switch
XTSGN GATE SENSEN_IN P1 P1B VDD VSS cm_switch

* correction capacitors, one 125 fF unit a side: on VCM outside P2, on the integrator in P2
* The sense step raises the integrator by 2 Csense/Cint times the output CM error, so the
* correction must step the capacitors from VCM up to it to lower the output.
XCCP CORR SUMP sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XCCN CORR SUMN sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
XTCI INT CORR P2 P2B VDD VSS cm_switch
XTCV VCM CORR P2B P2 VDD VSS cm_switch
.ends common_mode_correction

* minimum CMOS switch, on while EN is high
.subckt cm_switch A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cm_switch
