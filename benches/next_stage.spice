* Next pipeline stage as the load on OUTP/OUTN, built from this stage's own cells
* The comparator's file brings its front end, which is not a cell of its own. A bench that
* also holds the whole stage keeps the first definition of each, and they are the same.
.include $ROOT/cells/comparator.spice

.subckt next_stage OUTP OUTN VCM VREFP VREFN AMP VDD VSS

* phases from the marker
* The next stage samples while we amplify. As in this stage, its summing nodes and the
* comparators' top plates let go first (EARLY, its P1E) and the input switches follow
* (SAMPLE, its P1). SAMPLEB switches one stage ahead of SAMPLE, as P1B does in this stage's
* clock driver, because the well ties of the input switches kick OUTP and OUTN differently
* in the two orders. Its P2 falls straight from AMP, ahead of SAMPLE, and rises only once
* SAMPLE has fallen, so P1 and P2 never overlap.
XINV1 AMP AMPB VDD VSS next_stage_inverter
XINV2 AMPB EARLY VDD VSS next_stage_driver
XINV3 EARLY EARLYB VDD VSS next_stage_driver
XINV4 EARLYB SAMPLE VDD VSS next_stage_driver
XINV5 EARLY SAMPLEB VDD VSS next_stage_driver
XNOR AMP SAMPLE AMPLIFYI VDD VSS next_stage_nor
XINV6 AMPLIFYI AMPLIFYB VDD VSS next_stage_driver
XINV7 AMPLIFYB AMPLIFY VDD VSS next_stage_driver

* MDAC, its residue outputs held at VCM
* Its comparators are not clocked, so its decisions stay at the lowest code and every
* unit parks on one reference in P2. That is the largest step that its bottom plates
* can bring to a residue at the top of the range.
XMDAC OUTP OUTN VREFP VREFN SUMP SUMN VCM VCM VSS VSS VSS VSS VSS VSS
+ SAMPLE SAMPLEB EARLY EARLYB AMPLIFY AMPLIFYB GATEP GATEN VDD VSS mdac

* sub-ADC front ends
* Only the comparators' sampling networks load OUTP and OUTN. Their latches are left out to
* keep the benches short, with the input pair's gate (12/0.35 um) on each top plate. Their
* reference sides sample VREFP and VREFN, not a ladder's taps, which load only the
* references: with a ladder there, the transient operating point hung at ss_cold in the wake
* bench and in two of three mismatch samples.
XCMP1 OUTP OUTN VREFP VREFN SAMPLE SAMPLEB EARLYB GATEP GATEN XP1 XN1 VDD VSS
+ comparator_front_end
XCMP2 OUTP OUTN VREFP VREFN SAMPLE SAMPLEB EARLYB GATEP GATEN XP2 XN2 VDD VSS
+ comparator_front_end
XCMP3 OUTP OUTN VREFP VREFN SAMPLE SAMPLEB EARLYB GATEP GATEN XP3 XN3 VDD VSS
+ comparator_front_end
XCMP4 OUTP OUTN VREFP VREFN SAMPLE SAMPLEB EARLYB GATEP GATEN XP4 XN4 VDD VSS
+ comparator_front_end
XCMP5 OUTP OUTN VREFP VREFN SAMPLE SAMPLEB EARLYB GATEP GATEN XP5 XN5 VDD VSS
+ comparator_front_end
XCMP6 OUTP OUTN VREFP VREFN SAMPLE SAMPLEB EARLYB GATEP GATEN XP6 XN6 VDD VSS
+ comparator_front_end
CGP1 XP1 VSS 35f
CGN1 XN1 VSS 35f
CGP2 XP2 VSS 35f
CGN2 XN2 VSS 35f
CGP3 XP3 VSS 35f
CGN3 XN3 VSS 35f
CGP4 XP4 VSS 35f
CGN4 XN4 VSS 35f
CGP5 XP5 VSS 35f
CGN5 XN5 VSS 35f
CGP6 XP6 VSS 35f
CGN6 XN6 VSS 35f

* wire loads, as in this stage
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWSAMPLE SAMPLE VSS 30f
CWSAMPLEB SAMPLEB VSS 30f
CWEARLY EARLY VSS 20f
CWEARLYB EARLYB VSS 20f
CWAMPLIFY AMPLIFY VSS 30f
CWAMPLIFYB AMPLIFYB VSS 30f
.ends next_stage

.subckt next_stage_inverter A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends next_stage_inverter

* Sized for the MDAC's input switches, about 0.5 pF of gate on SAMPLE
.subckt next_stage_driver A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
.ends next_stage_driver

.subckt next_stage_nor A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends next_stage_nor
