* pilot-ring clock driver: phase order, edges and power-down, logic in d_cosim

.include $ROOT/cells/control_logic.spice
.include $ROOT/benches/next_stage.spice

* supplies and pins
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vpd pd_src 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 131.3n 0 131.4n {vdd} 150n {vdd} 150.1n 0
+ 172.3n 0 172.4n {vdd})
Rpd pd_src pd 1k
Vreset reset_src 0 {vdd}
Rreset reset_src reset_n 1k
Vdecision decision_src 0 0
Rdecision decision_src decision 1k

* logic and driver
Xlogic clkg reset_n pdl decision decision decision decision decision decision
+ l1 lq l2 code0 code1 code2 ready amp awake vdd 0 control_logic
Xdriver clk pd reset_n l1 lq l2 awake clkg pdl az azb p1 p1b p1e p1eb pq pqb p2 p2b pda pdab vdd 0
+ clock_driver

* estimated switch gate loads and wiring
Cclkg clkg 0 10f
Cpdl pdl 0 5f
Caz az 0 30f
Cazb azb 0 30f
Cp1 p1 0 400f
Cp1b p1b 0 400f
Cp1e p1e 0 150f
Cp1eb p1eb 0 150f
Cpq pq 0 150f
Cpqb pqb 0 150f
Cp2 p2 0 300f
Cp2b p2b 0 300f
Cpda pda 0 100f
Cpdab pdab 0 100f
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Cready ready 0 5f

* next stage, sampling on AMP, its inputs held at VCM
Vnext vdd_next 0 {vdd}
Vout out_src 0 {vcm}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Xnext out_src out_src vcm vrefp vrefn amp vdd_next 0 next_stage

.csparam supply={vdd}

.control
set num_threads=1
save clk pd clkg az azb p1 p1b p1e p1eb pq pqb p2 p2b pda pdab amp xnext.early
tran 10p 185n

let low = 0.1*supply
let mid = 0.5*supply
let high = 0.9*supply

* order in the second conversion, 50 % crossings
meas tran az_fall when v(az)=$&mid fall=1 td=60n
meas tran p1e_fall when v(p1e)=$&mid fall=1 td=60n
meas tran p1_fall when v(p1)=$&mid fall=1 td=60n
meas tran pq_rise when v(pq)=$&mid rise=1 td=60n
meas tran pq_fall when v(pq)=$&mid fall=1 td=60n
meas tran p2_rise when v(p2)=$&mid rise=1 td=60n
meas tran p2_fall when v(p2)=$&mid fall=1 td=90n
meas tran az_rise when v(az)=$&mid rise=1 td=90n
meas tran p1e_rise when v(p1e)=$&mid rise=1 td=90n
meas tran p1_rise when v(p1)=$&mid rise=1 td=90n

* next stage's sampling edge against the end of P2
meas tran amp_fall when v(amp)=$&mid fall=1 td=90n
meas tran next_open when v(xnext.early)=$&low fall=1 td=90n
meas tran p2_leave when v(p2)=$&high fall=1 td=90n

* non-overlap, both switches below 10 %
meas tran p1_off when v(p1)=$&low fall=1 td=60n
meas tran pq_on when v(pq)=$&low rise=1 td=60n
meas tran pq_off when v(pq)=$&low fall=1 td=60n
meas tran p2_on when v(p2)=$&low rise=1 td=60n
meas tran p2_off when v(p2)=$&low fall=1 td=90n
meas tran az_on when v(az)=$&low rise=1 td=90n
meas tran p1e_on when v(p1e)=$&low rise=1 td=90n
meas tran p1_on when v(p1)=$&low rise=1 td=90n

* 10-90 % edges in the second conversion
meas tran az_tr trig v(az) val=$&low rise=1 td=60n targ v(az) val=$&high rise=1 td=60n
meas tran az_tf trig v(az) val=$&high fall=1 td=60n targ v(az) val=$&low fall=1 td=60n
meas tran azb_tr trig v(azb) val=$&low rise=1 td=60n targ v(azb) val=$&high rise=1 td=60n
meas tran azb_tf trig v(azb) val=$&high fall=1 td=60n targ v(azb) val=$&low fall=1 td=60n
meas tran p1_tr trig v(p1) val=$&low rise=1 td=60n targ v(p1) val=$&high rise=1 td=60n
meas tran p1_tf trig v(p1) val=$&high fall=1 td=60n targ v(p1) val=$&low fall=1 td=60n
meas tran p1b_tr trig v(p1b) val=$&low rise=1 td=60n targ v(p1b) val=$&high rise=1 td=60n
meas tran p1b_tf trig v(p1b) val=$&high fall=1 td=60n targ v(p1b) val=$&low fall=1 td=60n
meas tran p1e_tr trig v(p1e) val=$&low rise=1 td=60n targ v(p1e) val=$&high rise=1 td=60n
meas tran p1e_tf trig v(p1e) val=$&high fall=1 td=60n targ v(p1e) val=$&low fall=1 td=60n
meas tran p1eb_tr trig v(p1eb) val=$&low rise=1 td=60n targ v(p1eb) val=$&high rise=1 td=60n
meas tran p1eb_tf trig v(p1eb) val=$&high fall=1 td=60n targ v(p1eb) val=$&low fall=1 td=60n
meas tran pq_tr trig v(pq) val=$&low rise=1 td=60n targ v(pq) val=$&high rise=1 td=60n
meas tran pq_tf trig v(pq) val=$&high fall=1 td=60n targ v(pq) val=$&low fall=1 td=60n
meas tran pqb_tr trig v(pqb) val=$&low rise=1 td=60n targ v(pqb) val=$&high rise=1 td=60n
meas tran pqb_tf trig v(pqb) val=$&high fall=1 td=60n targ v(pqb) val=$&low fall=1 td=60n
meas tran p2_tr trig v(p2) val=$&low rise=1 td=60n targ v(p2) val=$&high rise=1 td=60n
meas tran p2_tf trig v(p2) val=$&high fall=1 td=60n targ v(p2) val=$&low fall=1 td=60n
meas tran p2b_tr trig v(p2b) val=$&low rise=1 td=60n targ v(p2b) val=$&high rise=1 td=60n
meas tran p2b_tf trig v(p2b) val=$&high fall=1 td=60n targ v(p2b) val=$&low fall=1 td=60n

* power-down in P2 (131.3 ns) and in P1 (172.3 ns)
meas tran pd_in_p2 when v(pd)=$&mid rise=1
meas tran p2_pd_off when v(p2)=$&mid fall=1 from=131n
meas tran pd_in_p1 when v(pd)=$&mid rise=2
meas tran p1_pd_off when v(p1)=$&mid fall=1 from=172n
meas tran az_pd_off when v(az)=$&mid fall=1 from=172n
meas tran p1e_pd_off when v(p1e)=$&mid fall=1 from=172n
meas tran az_pd_max max v(az) from=133n to=150n
meas tran p1_pd_max max v(p1) from=133n to=150n
meas tran p1e_pd_max max v(p1e) from=133n to=150n
meas tran pq_pd_max max v(pq) from=133n to=150n
meas tran p2_pd_max max v(p2) from=133n to=150n
meas tran late_az_pd_max max v(az) from=174n to=185n
meas tran late_p1_pd_max max v(p1) from=174n to=185n
meas tran late_p1e_pd_max max v(p1e) from=174n to=185n
meas tran clkg_pd_max max v(clkg) from=134n to=150n
meas tran late_clkg_pd_max max v(clkg) from=176n to=185n
meas tran pda_pd_min min v(pda) from=133n to=150n
meas tran pdab_pd_max max v(pdab) from=133n to=150n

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
let edges = vector(20)
let edges[0] = az_tr
let edges[1] = az_tf
let edges[2] = azb_tr
let edges[3] = azb_tf
let edges[4] = p1_tr
let edges[5] = p1_tf
let edges[6] = p1b_tr
let edges[7] = p1b_tf
let edges[8] = p1e_tr
let edges[9] = p1e_tf
let edges[10] = p1eb_tr
let edges[11] = p1eb_tf
let edges[12] = pq_tr
let edges[13] = pq_tf
let edges[14] = pqb_tr
let edges[15] = pqb_tf
let edges[16] = p2_tr
let edges[17] = p2_tf
let edges[18] = p2b_tr
let edges[19] = p2b_tf
let edge_max_ps = vecmax(edges)*1e12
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
print phase_pd_max_mv clkg_pd_max_mv pda_pd_min_v pdab_pd_max_mv
.endc
.end
