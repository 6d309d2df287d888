reset: whole stage held in reset with PD low, then released from power-down with CLK stopped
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

* The run starts from the operating point in power-down. RESET_N falls at 20 ns and PD
* at 30 ns, so the stage sits in reset with CLK running until 230 ns. PD then rises, CLK
* stops, RESET_N rises and PD falls again at 260 ns, and with no clock edge the logic
* stays in reset until the end.
VCLKRUN clk_run 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
VGATE gate 0 pwl(0 1 240n 1 240.1n 0)
BCLK clk_src 0 v = v(clk_run) * v(gate)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 250n 0 250.1n {vdd})
RRST rst_src reset_n 50
VPD pd_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 230n 0 230.1n {vdd} 260n {vdd} 260.1n 0)
RPD pd_src pd 50

* input at VCM
RINP vcm_src inp 50
RINN vcm_src inn 50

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

.option klu

.control
set num_threads=1
* XSPICE cuts trtol to 1, and the states are static, so trtol goes back to 7 and the
* step may grow to 1 ns.
set xtrtol=7
save v(pd) v(reset_n) v(clk) v(amp) i(vdd) i(vrefps) i(vrefns) i(vcms)
tran 200p 460n 0 1n
write reset.raw
.endc
.end
