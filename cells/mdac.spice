* Gain-of-4 flip-around MDAC, both halves, with bottom-plate sampling
.subckt mdac INP INN VREFP VREFN SUMP SUMN OUTP OUTN D1 D2 D3 D4 D5 D6 P1 P1B P1E P1EB P2 P2B
+ GATEP GATEN VDD VSS

* decision units
XUNIT1 INP INN SUMP SUMN VREFP VREFN D1 P1 P1B P2 P2B NWELL_INP PWELL_INP NWELL_INN PWELL_INN
+ GATEP GATEN VDD VSS mdac_unit
XUNIT2 INP INN SUMP SUMN VREFP VREFN D2 P1 P1B P2 P2B NWELL_INP PWELL_INP NWELL_INN PWELL_INN
+ GATEP GATEN VDD VSS mdac_unit
XUNIT3 INP INN SUMP SUMN VREFP VREFN D3 P1 P1B P2 P2B NWELL_INP PWELL_INP NWELL_INN PWELL_INN
+ GATEP GATEN VDD VSS mdac_unit
XUNIT4 INP INN SUMP SUMN VREFP VREFN D4 P1 P1B P2 P2B NWELL_INP PWELL_INP NWELL_INN PWELL_INN
+ GATEP GATEN VDD VSS mdac_unit
XUNIT5 INP INN SUMP SUMN VREFP VREFN D5 P1 P1B P2 P2B NWELL_INP PWELL_INP NWELL_INN PWELL_INN
+ GATEP GATEN VDD VSS mdac_unit
XUNIT6 INP INN SUMP SUMN VREFP VREFN D6 P1 P1B P2 P2B NWELL_INP PWELL_INP NWELL_INN PWELL_INN
+ GATEP GATEN VDD VSS mdac_unit

* P feedback capacitor, two units
xcpf1 SUMP BPF sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit
xcpf2 SUMP BPF sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit
xipfn INP GATEP BPF PWELL_INP sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ two units, twice the unit switch
xipfp INP P1B BPF NWELL_INP sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xfpn OUTP P2 BPF PWELL_OUTP sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 0.62 kOhm worst at ss_cold, pole above 1.3 GHz with Cf in series with the summing node
xfpp OUTP P2B BPF NWELL_OUTP sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.8 as=27.8 pd=192.6 ps=192.6 $ three times the NMOS, the worst point is above mid-rail

* N feedback capacitor, two units
xcnf1 SUMN BNF sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit
xcnf2 SUMN BNF sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit
xinfn INN GATEN BNF PWELL_INN sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xinfp INN P1B BNF NWELL_INN sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xfnn OUTN P2 BNF PWELL_OUTN sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ as on the P half
xfnp OUTN P2B BNF NWELL_OUTN sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.8 as=27.8 pd=192.6 ps=192.6

* input switch gates
* At ss_cold a plain CMOS pair leaves a hole near mid-rail: the unit's R_on went from 0.2
* kOhm at 0.6 V to 2 kOhm at 0.95 V, so the tracking delay moved by about 0.15 ns with the
* level and a near-Nyquist sine read 49 dB. The NMOS gates of each side therefore ride on
* their input with a stored VDD, which holds their R_on within a few percent. The PMOS keep
* P1B. GATEP and GATEN also drive the comparators' input NMOS, so that both sample through
* the same kind of switch.
XBOOTP INP GATEP P1 P1B VDD VSS mdac_bootstrap
XBOOTN INN GATEN P1 P1B VDD VSS mdac_bootstrap

* switch wells
* The input and feedback switches sit in wells of their own (the NMOS in a p-well over deep
* n-well), tied to the switch's signal side while it conducts and to the rails otherwise.
* A body held at the signal removes the body effect that opens a mid-rail gate at ss_cold.
* It must not stay there when the switch is off, because a bottom plate at VREFP beside an
* input at 0.6 V would forward-bias the junction by 0.6 V (25 uA at 85 C).
XWELLINP INP NWELL_INP PWELL_INP P1 P1B VDD VSS mdac_well_tie nwell_cap=45f pwell_cap=35f
XWELLINN INN NWELL_INN PWELL_INN P1 P1B VDD VSS mdac_well_tie nwell_cap=45f pwell_cap=35f
XWELLOUTP OUTP NWELL_OUTP PWELL_OUTP P2 P2B VDD VSS mdac_well_tie nwell_cap=55f pwell_cap=30f
XWELLOUTN OUTN NWELL_OUTN PWELL_OUTN P2 P2B VDD VSS mdac_well_tie nwell_cap=55f pwell_cap=30f

* summing-node switches
* The summing nodes are reset to VSS, not VCM: the auto-zero stores whatever level they
* hold, and at VSS a plain NMOS has full gate drive at every corner (43 ohm at ss_cold
* against 15.5 kOhm for the old gate at VCM). In P2 the node stays within about 0.15 V of
* VSS, too little to forward-bias the drain. A half-size dummy on P1EB takes back most
* of the channel charge, which would otherwise shift the output CM by about 50 mV.
* A moving input's current through the sampling capacitors drops across this switch, and
* the auto-zeroed gate follows that drop with a lag, which reads as a gain on a fast sine.
* With the input gates bootstrapped that term is no longer offset by the old switches' hole,
* so the switch is three times as wide as before (16 um).
xspn SUMP P1E VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ 1 pF to VSS in about 0.02 ns
xspd SUMP P1EB SUMP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ dummy
xsnn SUMN P1E VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6
xsnd SUMN P1EB SUMN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
.ends mdac

* One decision of both halves: decode, a unit capacitor a side, its input switch and its
* reference switches
.subckt mdac_unit INP INN SUMP SUMN VREFP VREFN D P1 P1B P2 P2B NWELLP PWELLP NWELLN PWELLN
+ GATEP GATEN VDD VSS

* reference switch decode
* P2 gates the decode so the reference switches open at the end of P2 whatever the decisions do.
xsel1 SELP P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum NAND
xsel2 SELP D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsel3 SELP P2 NANDMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsel4 NANDMID D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseln1 SELN SELP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xseln2 SELN SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow1 NORMID P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR, series PMOS doubled
xlow2 LOWP D NORMID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xlow3 LOWP P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow4 LOWP D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlown1 LOWN LOWP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xlown2 LOWN LOWP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P half
xcp SUMP BP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit
xipn INP GATEP BP PWELLP sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ bootstrapped gate, about 0.35 kOhm at any level
xipp INP P1B BP NWELLP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ conducts near the top of the range only
xrpp VREFP SELP BP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VREFP gives a PMOS 1.2 V of gate drive, 0.1 ns with a unit
xrpn VREFN LOWP BP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREFN gives an NMOS 1.1 V of gate drive, 0.1 ns with a unit

* N half
xcn SUMN BN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF unit
xinn INN GATEN BN PWELLN sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as on the P half
xinp INN P1B BN NWELLN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrnp VREFP LOWN BN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnn VREFN SELN BN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_unit

* Well bias of one group of switches: on SIGNAL while ON is high, on the rails otherwise
.subckt mdac_well_tie SIGNAL NWELL PWELL ON ONB VDD VSS nwell_cap=50f pwell_cap=30f
xnsig SIGNAL ONB NWELL NWELL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in the switches' n-well, only charges the well
xnrail NWELL ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in a well of its own at VDD
xpsig SIGNAL ON PWELL PWELL sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in the switches' p-well
xprail PWELL ONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second half of each tie
* The PMOS alone cannot pull the n-well down to a signal near 0.6 V, nor the NMOS the
* p-well up to one near 1.2 V. At ss_cold both wells crept for over 100 ns and moved the
* signal through the switches' junctions, so an NMOS from the n-well and a PMOS from the
* p-well finish the swing. Each sits in the other well, which is at the signal while the
* tie is on: with its body on a rail the PMOS was still in weak inversion near 1.05 V.
xnfinish NWELL ON SIGNAL PWELL sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 um to keep power-down leakage low
xpfinish PWELL ONB SIGNAL NWELL sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* well junctions, estimated from the well areas until the layout replaces them
* The n-well faces the substrate and the p-well its deep n-well, which sits at VDD.
cnwell NWELL VSS {nwell_cap}
cpwell PWELL VDD {pwell_cap}
.ends mdac_well_tie

* Bootstrapped gate of one side's input NMOS: SIGNAL plus about 0.75 VDD while P1 is high,
* VSS otherwise. Outside P1 the capacitor charges to VDD between TOP and BOTTOM. In P1 SWING
* pulls the pass PMOS on, TOP reaches GATE, and the follower lifts BOTTOM onto SIGNAL. No
* device sees more than VDD across any two terminals.
.subckt mdac_bootstrap SIGNAL GATE P1 P1B VDD VSS
xcboot TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9 $ 0.4 pF, three times the gates it lifts
xcharge VDD GATE TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its well rides on TOP
xbottom BOTTOM P1B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the follower at P1's end
xpass TOP SWING GATE TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts GATE in about 1 ns, weak so that the clear wins
xfollow SIGNAL GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass PMOS control
* SWING starts at BOTTOM (still at VSS) when P1 rises and then follows it, so the pass PMOS
* sees VDD of gate drive and never more.
xswing_hold SWING GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswing_start SWING P1 BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswing_off SWING P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
xclear_top GATE VDD CLEAR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ holds CLEAR within VDD
xclear CLEAR P1B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ GATE below its input 0.4 ns after P1E

* estimated wiring: met3 bottom plate to substrate, the n-well under the PMOS on TOP, and the
* gate line to the MDAC's eight switches and six comparators
cbottom BOTTOM VSS 15f
ctop TOP VSS 10f
cgate GATE VSS 20f
.ends mdac_bootstrap
