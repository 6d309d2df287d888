* Next pipeline stage as the load on OUTP/OUTN: its sampling network, lumped
.subckt next_stage OUTP OUTN VCM VREFP VREFN AMP VDD VSS

* its phases from the marker: it samples while we amplify
* As in this stage, the summing nodes and the comparators' top plates let go first
* (EARLY) and take the sample, and the input switches follow (SAMPLE).
XINV1 AMP AMPB VDD VSS next_stage_inverter
XINV2 AMPB EARLY VDD VSS next_stage_driver
XINV3 EARLY EARLYB VDD VSS next_stage_inverter
XINV4 EARLYB SAMPLE VDD VSS next_stage_driver
XINV5 SAMPLE SAMPLEB VDD VSS next_stage_driver

XSIDEP OUTP VREFN VCM EARLY EARLYB SAMPLE SAMPLEB VDD VSS next_stage_side
XSIDEN OUTN VREFP VCM EARLY EARLYB SAMPLE SAMPLEB VDD VSS next_stage_side
.ends next_stage

* One side: the eight MDAC units and six comparator front ends as parallel copies.
* Copies switched by the same phase are one device with m, which loads OUT exactly as
* the separate units do and keeps the bench fast. Outside its sampling phase the side
* parks its bottom plates on one reference, as the next stage does for D = 0.
.subckt next_stage_side OUT REF VCM EARLY EARLYB SAMPLE SAMPLEB VDD VSS

* MDAC units
XMIN OUT SAMPLE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=8
XMIP OUT SAMPLEB BOTTOM VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 m=8
XCUNIT SUM BOTTOM sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=8
XMSN VCM EARLY SUM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMSP VCM EARLYB SUM VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
XMREFN REF SAMPLEB BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMREFP REF SAMPLE BOTTOM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
CWSUM SUM VSS 10f

* comparator front ends
XMCN OUT SAMPLE CBOTTOM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XMCP OUT SAMPLEB CBOTTOM OUT sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m=6
XCCMP CTOP CBOTTOM sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6
XMTOP CTOP EARLYB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XMDOWN CBOTTOM SAMPLEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
CWCMP CBOTTOM VSS 30f
CGATE CTOP VSS 20f
.ends next_stage_side

.subckt next_stage_inverter A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends next_stage_inverter

.subckt next_stage_driver A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
.ends next_stage_driver
