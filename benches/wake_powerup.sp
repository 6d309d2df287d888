wake_powerup: whole stage with its logic, powered up in power-down, to its first settled residues
.include $ROOT/cells/pilot_ring.spice
.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice

* Power-up: the supplies, references, VCM, the input, RESET_N and PD all rise from 0 V to their
* levels in 5 ns with PD high, and no node has an initial condition, so VDZN and VDZP start
* wherever the power-up leaves them. PD falls 47 ns after VDD is up, and from there the clock
* and input are the wake bench's, 31 ns later. The run ends with the second hold.
VUP up 0 pwl(0 0 5n 1)
VDD vdd 0 pwl(0 0 5n {vdd})
VREFPS vrefp_src 0 pwl(0 0 5n {vrefp})
VREFNS vrefn_src 0 pwl(0 0 5n {vrefn})
VCMS vcm_src 0 pwl(0 0 5n {vcm})
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
RCM vcm_src vcm 10

.param wake_t0=31n
.include $ROOT/benches/wake_drive.spice
VRST rst_src 0 pwl(0 0 5n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 0 5n {vdd} 52n {vdd} 52.1n 0)
RPD pd_src pd 50

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring
* the next stage powers up with the stage, on a supply and references of its own
VDDNEXT vdd_next 0 pwl(0 0 5n {vdd})
VREFPNEXT vrefp_next_src 0 pwl(0 0 5n {vrefp})
VREFNNEXT vrefn_next_src 0 pwl(0 0 5n {vrefn})
VCMNEXT vcm_next_src 0 pwl(0 0 5n {vcm})
RREFPNEXT vrefp_next_src vrefp_next 10
RREFNNEXT vrefn_next_src vrefn_next 10
RCMNEXT vcm_next_src vcm_next 10
XNEXT outp outn vcm_next vrefp_next vrefn_next amp vdd_next 0 next_stage

.option klu

.control
set num_threads=1
* as in the wake bench: trtol back to 7, steps up to 1 ns in the holds
set xtrtol=7
save v(outp) v(outn) v(inp) v(inn) v(xdut.p2) v(xdut.p1e) v(xdut.d1) v(xdut.d2) v(xdut.d3)
+ v(xdut.d4) v(xdut.d5) v(xdut.d6) v(code0) v(code1) v(code2) v(ready) v(pd)
+ v(xdut.vdzn) v(xdut.vdzp)
tran 200p 770n 0 1n
write wake_powerup.raw
.endc
.end
