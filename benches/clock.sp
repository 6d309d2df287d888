clock: phase order, edges and power-down of the clock driver on the whole stage's switches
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

* clock, and power-down left at 10.2 ns, set in P2 (131.3 ns) and in P1 (172.3 ns)
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_src clk 100
VPD pd_src 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 131.3n 0 131.4n {vdd} 150n {vdd} 150.1n 0
+ 172.3n 0 172.4n {vdd})
RPD pd_src pd 1k
VRST rst_src 0 {vdd}
RRST rst_src reset_n 1k

* input at VCM
RINP vcm_src inp 50
RINN vcm_src inn 50

XDUT inp inn outp outn vrefp vrefn vcm clk reset_n pd code0 code1 code2 ready amp vdd 0
+ pilot_ring

* next stage on its own supply, sampling on AMP
VDDNEXT vdd_next 0 {vdd}
XNEXT outp outn vcm vrefp vrefn amp vdd_next 0 next_stage

* The outputs float in power-down and until the first P2, so they start at VCM. Without
* this the operating point of the whole stage with its next stage failed at ss_cold.
.ic v(outp)={vcm} v(outn)={vcm}

.option klu
.csparam supply={vdd}

.control
set num_threads=1
save clk pd amp xnext.early xdut.clkg xdut.az xdut.azb xdut.p1 xdut.p1b xdut.p1e xdut.p1eb xdut.pq
+ xdut.pqb xdut.p2 xdut.p2b xdut.pda xdut.pdab
* 100 ps steps read the edges within 2 ps of 10 ps steps for less than half the time.
tran 100p 185n

let low = 0.1*supply
let mid = 0.5*supply
let high = 0.9*supply

* order in the second conversion, 50 % crossings
meas tran az_fall when v(xdut.az)=$&mid fall=1 td=60n
meas tran p1e_fall when v(xdut.p1e)=$&mid fall=1 td=60n
meas tran p1_fall when v(xdut.p1)=$&mid fall=1 td=60n
meas tran pq_rise when v(xdut.pq)=$&mid rise=1 td=60n
meas tran pq_fall when v(xdut.pq)=$&mid fall=1 td=60n
meas tran p2_rise when v(xdut.p2)=$&mid rise=1 td=60n
meas tran p2_fall when v(xdut.p2)=$&mid fall=1 td=90n
meas tran az_rise when v(xdut.az)=$&mid rise=1 td=90n
meas tran p1e_rise when v(xdut.p1e)=$&mid rise=1 td=90n
meas tran p1_rise when v(xdut.p1)=$&mid rise=1 td=90n

* next stage's sampling edge against the end of P2
meas tran amp_fall when v(amp)=$&mid fall=1 td=90n
meas tran next_open when v(xnext.early)=$&low fall=1 td=90n
meas tran p2_leave when v(xdut.p2)=$&high fall=1 td=90n

* non-overlap, both switches below 10 %
meas tran p1_off when v(xdut.p1)=$&low fall=1 td=60n
meas tran pq_on when v(xdut.pq)=$&low rise=1 td=60n
meas tran pq_off when v(xdut.pq)=$&low fall=1 td=60n
meas tran p2_on when v(xdut.p2)=$&low rise=1 td=60n
meas tran p2_off when v(xdut.p2)=$&low fall=1 td=90n
meas tran az_on when v(xdut.az)=$&low rise=1 td=90n
meas tran p1e_on when v(xdut.p1e)=$&low rise=1 td=90n
meas tran p1_on when v(xdut.p1)=$&low rise=1 td=90n

* 10-90 % edges in the second conversion
meas tran az_tr trig v(xdut.az) val=$&low rise=1 td=60n targ v(xdut.az) val=$&high rise=1 td=60n
meas tran az_tf trig v(xdut.az) val=$&high fall=1 td=60n targ v(xdut.az) val=$&low fall=1 td=60n
meas tran azb_tr trig v(xdut.azb) val=$&low rise=1 td=60n targ v(xdut.azb) val=$&high rise=1 td=60n
meas tran azb_tf trig v(xdut.azb) val=$&high fall=1 td=60n targ v(xdut.azb) val=$&low fall=1 td=60n
meas tran p1_tr trig v(xdut.p1) val=$&low rise=1 td=60n targ v(xdut.p1) val=$&high rise=1 td=60n
meas tran p1_tf trig v(xdut.p1) val=$&high fall=1 td=60n targ v(xdut.p1) val=$&low fall=1 td=60n
meas tran p1b_tr trig v(xdut.p1b) val=$&low rise=1 td=60n targ v(xdut.p1b) val=$&high rise=1 td=60n
meas tran p1b_tf trig v(xdut.p1b) val=$&high fall=1 td=60n targ v(xdut.p1b) val=$&low fall=1 td=60n
meas tran p1e_tr trig v(xdut.p1e) val=$&low rise=1 td=60n targ v(xdut.p1e) val=$&high rise=1 td=60n
meas tran p1e_tf trig v(xdut.p1e) val=$&high fall=1 td=60n targ v(xdut.p1e) val=$&low fall=1 td=60n
meas tran p1eb_tr trig v(xdut.p1eb) val=$&low rise=1 td=60n targ v(xdut.p1eb) val=$&high rise=1 td=60n
meas tran p1eb_tf trig v(xdut.p1eb) val=$&high fall=1 td=60n targ v(xdut.p1eb) val=$&low fall=1 td=60n
meas tran pq_tr trig v(xdut.pq) val=$&low rise=1 td=60n targ v(xdut.pq) val=$&high rise=1 td=60n
meas tran pq_tf trig v(xdut.pq) val=$&high fall=1 td=60n targ v(xdut.pq) val=$&low fall=1 td=60n
meas tran pqb_tr trig v(xdut.pqb) val=$&low rise=1 td=60n targ v(xdut.pqb) val=$&high rise=1 td=60n
meas tran pqb_tf trig v(xdut.pqb) val=$&high fall=1 td=60n targ v(xdut.pqb) val=$&low fall=1 td=60n
meas tran p2_tr trig v(xdut.p2) val=$&low rise=1 td=60n targ v(xdut.p2) val=$&high rise=1 td=60n
meas tran p2_tf trig v(xdut.p2) val=$&high fall=1 td=60n targ v(xdut.p2) val=$&low fall=1 td=60n
meas tran p2b_tr trig v(xdut.p2b) val=$&low rise=1 td=60n targ v(xdut.p2b) val=$&high rise=1 td=60n
meas tran p2b_tf trig v(xdut.p2b) val=$&high fall=1 td=60n targ v(xdut.p2b) val=$&low fall=1 td=60n

* power-down in P2 (131.3 ns) and in P1 (172.3 ns)
meas tran pd_in_p2 when v(pd)=$&mid rise=1
meas tran p2_pd_off when v(xdut.p2)=$&mid fall=1 from=131n
meas tran pd_in_p1 when v(pd)=$&mid rise=2
meas tran p1_pd_off when v(xdut.p1)=$&mid fall=1 from=172n
meas tran az_pd_off when v(xdut.az)=$&mid fall=1 from=172n
meas tran p1e_pd_off when v(xdut.p1e)=$&mid fall=1 from=172n
meas tran az_pd_max max v(xdut.az) from=133n to=150n
meas tran p1_pd_max max v(xdut.p1) from=133n to=150n
meas tran p1e_pd_max max v(xdut.p1e) from=133n to=150n
meas tran pq_pd_max max v(xdut.pq) from=133n to=150n
meas tran p2_pd_max max v(xdut.p2) from=133n to=150n
meas tran late_az_pd_max max v(xdut.az) from=174n to=185n
meas tran late_p1_pd_max max v(xdut.p1) from=174n to=185n
meas tran late_p1e_pd_max max v(xdut.p1e) from=174n to=185n
meas tran clkg_pd_max max v(xdut.clkg) from=134n to=150n
meas tran late_clkg_pd_max max v(xdut.clkg) from=176n to=185n
meas tran pda_pd_min min v(xdut.pda) from=133n to=150n
meas tran pdab_pd_max max v(xdut.pdab) from=133n to=150n

* figures
let p1e_after_az_ns = (p1e_fall - az_fall)*1e9
let next_after_amp_ns = (next_open - amp_fall)*1e9
let p2_after_amp_ns = (p2_fall - amp_fall)*1e9
let p2_after_next_ns = (p2_leave - next_open)*1e9
let p1_after_az_ns = (p1_fall - az_fall)*1e9
let pq_after_p1_ns = (pq_rise - p1_fall)*1e9
let p2_after_pq_ns = (p2_rise - pq_fall)*1e9
let az_after_p2_ns = (az_rise - p2_fall)*1e9
let p1e_after_p2_ns = (p1e_rise - p2_fall)*1e9
let p1_after_p2_ns = (p1_rise - p2_fall)*1e9
let gap_p1_pq_ns = (pq_on - p1_off)*1e9
let gap_pq_p2_ns = (p2_on - pq_off)*1e9
let sample_on = vector(3)
let sample_on[0] = az_on
let sample_on[1] = p1e_on
let sample_on[2] = p1_on
let gap_p2_p1_ns = (vecmin(sample_on) - p2_off)*1e9
let gaps = vector(3)
let gaps[0] = gap_p1_pq_ns
let gaps[1] = gap_pq_p2_ns
let gaps[2] = gap_p2_p1_ns
let gap_min_ns = vecmin(gaps)
let az_rise_time_ps = az_tr*1e12
let az_fall_time_ps = az_tf*1e12
let azb_rise_time_ps = azb_tr*1e12
let azb_fall_time_ps = azb_tf*1e12
let p1_rise_time_ps = p1_tr*1e12
let p1_fall_time_ps = p1_tf*1e12
let p1b_rise_time_ps = p1b_tr*1e12
let p1b_fall_time_ps = p1b_tf*1e12
let p1e_rise_time_ps = p1e_tr*1e12
let p1e_fall_time_ps = p1e_tf*1e12
let p1eb_rise_time_ps = p1eb_tr*1e12
let p1eb_fall_time_ps = p1eb_tf*1e12
let pq_rise_time_ps = pq_tr*1e12
let pq_fall_time_ps = pq_tf*1e12
let pqb_rise_time_ps = pqb_tr*1e12
let pqb_fall_time_ps = pqb_tf*1e12
let p2_rise_time_ps = p2_tr*1e12
let p2_fall_time_ps = p2_tf*1e12
let p2b_rise_time_ps = p2b_tr*1e12
let p2b_fall_time_ps = p2b_tf*1e12
let edges = vector(20)
let edges[0] = az_rise_time_ps
let edges[1] = az_fall_time_ps
let edges[2] = azb_rise_time_ps
let edges[3] = azb_fall_time_ps
let edges[4] = p1_rise_time_ps
let edges[5] = p1_fall_time_ps
let edges[6] = p1b_rise_time_ps
let edges[7] = p1b_fall_time_ps
let edges[8] = p1e_rise_time_ps
let edges[9] = p1e_fall_time_ps
let edges[10] = p1eb_rise_time_ps
let edges[11] = p1eb_fall_time_ps
let edges[12] = pq_rise_time_ps
let edges[13] = pq_fall_time_ps
let edges[14] = pqb_rise_time_ps
let edges[15] = pqb_fall_time_ps
let edges[16] = p2_rise_time_ps
let edges[17] = p2_fall_time_ps
let edges[18] = p2b_rise_time_ps
let edges[19] = p2b_fall_time_ps
let edge_max_ps = vecmax(edges)
let p2_pd_delay_ns = (p2_pd_off - pd_in_p2)*1e9
let sample_off = vector(3)
let sample_off[0] = az_pd_off
let sample_off[1] = p1e_pd_off
let sample_off[2] = p1_pd_off
let p1_pd_delay_ns = (vecmax(sample_off) - pd_in_p1)*1e9
let phases_pd = vector(8)
let phases_pd[0] = az_pd_max
let phases_pd[1] = p1_pd_max
let phases_pd[2] = p1e_pd_max
let phases_pd[3] = pq_pd_max
let phases_pd[4] = p2_pd_max
let phases_pd[5] = late_az_pd_max
let phases_pd[6] = late_p1_pd_max
let phases_pd[7] = late_p1e_pd_max
let phase_pd_max_mv = vecmax(phases_pd)*1e3
let clkg_pd = vector(2)
let clkg_pd[0] = clkg_pd_max
let clkg_pd[1] = late_clkg_pd_max
let clkg_pd_max_mv = vecmax(clkg_pd)*1e3
let pda_pd_min_v = pda_pd_min
let pdab_pd_max_mv = pdab_pd_max*1e3

print next_after_amp_ns p2_after_amp_ns p2_after_next_ns
print p1e_after_az_ns p1_after_az_ns pq_after_p1_ns p2_after_pq_ns
print az_after_p2_ns p1e_after_p2_ns p1_after_p2_ns
print gap_p1_pq_ns gap_pq_p2_ns gap_p2_p1_ns gap_min_ns
print edge_max_ps p2_pd_delay_ns p1_pd_delay_ns
print az_rise_time_ps az_fall_time_ps azb_rise_time_ps azb_fall_time_ps
print p1_rise_time_ps p1_fall_time_ps p1b_rise_time_ps p1b_fall_time_ps
print p1e_rise_time_ps p1e_fall_time_ps p1eb_rise_time_ps p1eb_fall_time_ps
print pq_rise_time_ps pq_fall_time_ps pqb_rise_time_ps pqb_fall_time_ps
print p2_rise_time_ps p2_fall_time_ps p2b_rise_time_ps p2b_fall_time_ps
print phase_pd_max_mv clkg_pd_max_mv pda_pd_min_v pdab_pd_max_mv
.endc
.end
