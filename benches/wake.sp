wake: whole stage with its logic, from a long sleep to its first settled residues and back to sleep
.include $ROOT/cells/pilot_ring.spice
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice

* supply and references
VDD vdd 0 {vdd}
VREFPS vrefp_src 0 {vrefp}
VREFNS vrefn_src 0 {vrefn}
VCMS vcm_src 0 {vcm}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
RCM vcm_src vcm 10

* The run starts from the operating point with PD high, the state after a long sleep, and PD
* falls at 21 ns. PD rises 155 ns into the second hold of the clock and input below, CLK runs
* again in power-down, then stops.
.param wake_t0=0
VUP up 0 1
.include $ROOT/benches/wake_drive.spice
VRST rst_src 0 {vdd}
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 690n 0 690.1n {vdd})
RPD pd_src pd 50

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring
* the next stage has its own supply and references, so none of its current is counted with
* this stage
VDDNEXT vdd_next 0 {vdd}
VREFPNEXT vrefp_next_src 0 {vrefp}
VREFNNEXT vrefn_next_src 0 {vrefn}
VCMNEXT vcm_next_src 0 {vcm}
RREFPNEXT vrefp_next_src vrefp_next 10
RREFNNEXT vrefn_next_src vrefn_next 10
RCMNEXT vcm_next_src vcm_next 10
XNEXT outp outn vcm_next vrefp_next vrefn_next amp vdd_next 0 next_stage

* The outputs float in power-down and until the first P2, so they start at VCM. Without
* this the operating point of the whole stage with its next stage failed at ss_cold.
.ic v(outp)={vcm} v(outn)={vcm}

* With the bootstrapped input switches the operating point in power-down failed at tt
* (gmin and source stepping, then a transient operating point that ran past 40 minutes);
* the node that floats was not isolated. A 1 Tohm shunt from every node to ground lets it
* converge. About 610 nodes at most 1.89 V draw under 2 nA through it, and what the stage's
* supplies give it is counted in the power-down current, not taken from it.
.option klu rshunt=1e12

.control
set num_threads=1
* Any XSPICE device makes ngspice cut trtol from 7 to 1. Putting it back, and letting the
* step grow to 1 ns in the holds and in power-down, halves the run and raised
* pd_current_ua by 4.7 % at ff_hot.
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(xdut.p2) v(xdut.p1e) v(xdut.d1) v(xdut.d2) v(xdut.d3)
+ v(xdut.d4) v(xdut.d5) v(xdut.d6) v(code0) v(code1) v(code2) v(ready) v(pd)
+ v(xdut.vdzn) v(xdut.vdzp) i(vdd) i(vrefps) i(vrefns) i(vcms)
tran 200p 1100n 0 1n
write wake.raw
.endc
.end
