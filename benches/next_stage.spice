* Next pipeline stage as the load on OUTP/OUTN: its MDAC sampling network and comparator front ends
.subckt next_stage OUTP OUTN VCM VREFP VREFN AMP VDD VSS

* its phases from the marker: it samples while we amplify
XINV1 AMP AMPB VDD VSS next_stage_inverter
XINV2 AMPB SAMPLE VDD VSS next_stage_inverter
XINV3 SAMPLE SAMPLEB VDD VSS next_stage_inverter

XMDAC OUTP OUTN VREFP VREFN SUMP SUMN AOUTP AOUTN VSS VSS VSS VSS VSS VSS
+ SAMPLE SAMPLEB SAMPLE SAMPLEB SAMPLEB SAMPLE VDD VSS mdac
XCOUTP AOUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCOUTN AOUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* front ends only: the latches are never clocked
XCMP1 OUTP OUTN VCM VCM SAMPLE SAMPLEB SAMPLE SAMPLEB VSS VDD D1 VDD VSS comparator
XCMP2 OUTP OUTN VCM VCM SAMPLE SAMPLEB SAMPLE SAMPLEB VSS VDD D2 VDD VSS comparator
XCMP3 OUTP OUTN VCM VCM SAMPLE SAMPLEB SAMPLE SAMPLEB VSS VDD D3 VDD VSS comparator
XCMP4 OUTP OUTN VCM VCM SAMPLE SAMPLEB SAMPLE SAMPLEB VSS VDD D4 VDD VSS comparator
XCMP5 OUTP OUTN VCM VCM SAMPLE SAMPLEB SAMPLE SAMPLEB VSS VDD D5 VDD VSS comparator
XCMP6 OUTP OUTN VCM VCM SAMPLE SAMPLEB SAMPLE SAMPLEB VSS VDD D6 VDD VSS comparator
.ends next_stage

.subckt next_stage_inverter A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends next_stage_inverter
