* Comparator slice: switched-capacitor front end, StrongARM and output latch

.subckt comparator INP INN REFP REFN P1 P1B P1E P1EB PQ PQB GATEP GATEN D VDD VSS

* sampling front end
XFRONT INP INN REFP REFN P1 P1B P1EB GATEP GATEN XP XN VDD VSS comparator_front_end

* latch clock
* The StrongARM fires 0.2 to 0.3 ns after PQ so that the bottom plates, released
* only 0.1 ns before PQ, have reached ground. The static gates that hold a state
* in power-down use 0.25 um, because 0.15 um devices leak about 30 nA/um at ff
* and 85 C.
xclock1_p CLKA PQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclock1_n CLKA PQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclock2_p CLKB CLKA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclock2_n CLKB CLKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclock3_p CLKC CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock3_n CLKC CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xclock4_p CLK CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclock4_n CLK CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM
* The gates sit near 0.9 V in PQ, where the input pair's gm/Id is high, so the
* cross pairs refer to the input at a quarter or less. The input pair is sized
* for offset (4.2 um2 each).
xtail TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_p FP XP TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpair_n FN XN TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcross_np OP ON FP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_nn ON OP FN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pp OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pn ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge, the tail too
* A floating tail lets the pair's channel charge follow the floating gates while
* the bottom plates move, which left a slowly decaying error across the gates.
xpre_tail TAIL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_op OP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_on ON CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_fp FP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_fn FN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, transparent in P1 and PQ
* ON falls when INP - INN > REFP - REFN. In P1 the StrongARM is precharged,
* so the transparent latch resets low.
xlatch_in_pa LIP ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_in_pb STORE P1B LIP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_in_pc STORE PQB LIP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_in_na LIN ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_in_nb STORE P1 LIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_in_nc STORE PQ LIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xlatch_inv_p STOREB STORE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_inv_n STOREB STORE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback, enabled only when P1 and PQ are both low
xlatch_fb_pa LFP1 STOREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_fb_pb LFP2 P1 LFP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_fb_pc STORE PQ LFP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_fb_na LFN1 STOREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_fb_nb LFN2 P1B LFN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatch_fb_nc STORE PQB LFN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xout_p D STOREB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_n D STOREB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy load on OP, a copy of the latch input on ON
* Its output is left open. An inverter there would see a floating input in P2
* and in power-down.
xdummy_pa DLP OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_pb DUMMY P1B DLP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_pc DUMMY PQB DLP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_na DLN OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_nb DUMMY P1 DLN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_nc DUMMY PQ DLN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator

* p-well of one sampling NMOS: on its source side in P1, at VSS outside P1
.subckt comparator_well_tie SIGNAL PWELL P1 P1B VDD VSS
xsignal SIGNAL P1 PWELL PWELL sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrail PWELL P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* well junction to the deep n-well at VDD, estimated from a 4 um switch's well
cwell PWELL VDD 8f
.ends comparator_well_tie

* Switched-capacitor front end: input and tap pair onto the latch gates XP and XN
.subckt comparator_front_end INP INN REFP REFN P1 P1B P1EB GATEP GATEN XP XN VDD VSS

* input and tap sampling
* A CMOS pair has a high-resistance hole near mid-rail on this kit, worst at ss and
* -40 C, so each PMOS sits in its own well tied to its source side, which takes out
* most of its body effect. Each NMOS sits in a p-well over deep n-well that follows its
* source side during P1 only, because the bottom plates go to ground outside P1 and a
* fixed tie would forward-bias the drain. The input time constant must track the MDAC's,
* so the input NMOS take the MDAC's bootstrapped gates (GATEP, GATEN). The tap side sees a
* still level and keeps P1.
xin_p_n INP GATEP BIP WIP sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p_p INP P1B BIP INP sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xin_n_n INN GATEN BIN WIN sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n_p INN P1B BIN INN sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xref_p_n REFN P1 BRP WRP sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_p_p REFN P1B BRP REFN sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xref_n_n REFP P1 BRN WRN sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_n_p REFP P1B BRN REFP sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

xtie_ip INP WIP P1 P1B VDD VSS comparator_well_tie
xtie_in INN WIN P1 P1B VDD VSS comparator_well_tie
xtie_rp REFN WRP P1 P1B VDD VSS comparator_well_tie
xtie_rn REFP WRN P1 P1B VDD VSS comparator_well_tie

* sampling capacitors, top plate on the latch gate
* Kept at 50 fF because every P1 recharges them from ground through the ladder.
xcin_p XP BIP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcref_p XP BRP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin_n XN BIN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcref_n XN BRN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* top plate reset to VDD, opens at P1E
xtop_p XP P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_n XN P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_pn XP P1EB XN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plates to ground outside P1
* Each gate then moves by the sum of its two sampled bottom plates, and the sums
* differ by (INP - INN) - (REFP - REFN). A short between plates near mid-rail would
* sit in the switch hole and settle in nanoseconds at ss_cold.
xdown_ip BIP P1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown_in BIN P1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown_rp BRP P1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown_rn BRN P1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* Estimated: the MIM bottom plates (met3) to substrate, and short routes on the latch gates.
cwire_bip BIP VSS 5f
cwire_bin BIN VSS 5f
cwire_brp BRP VSS 5f
cwire_brn BRN VSS 5f
cwire_xp XP VSS 2f
cwire_xn XN VSS 2f
.ends comparator_front_end
