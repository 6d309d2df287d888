* threshold: comparator thresholds by bisection, ladder and six slices
* the MDAC's file brings the input bootstrap, which is not a cell of its own
.include $ROOT/cells/mdac.spice

* per-slice differential input
.param vd1=-0.375 vd2=-0.225 vd3=-0.075 vd4=0.075 vd5=0.225 vd6=0.375

* supply and reference, through the macro's 10 ohm
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10

* phases, 100 ps edges, 50% points at the timing table's times
vp1 p1_s 0 pulse(0 {vdd} 0.25n 0.1n 0.1n 15.1n 40n)
vp1b p1b_s 0 pulse({vdd} 0 0.25n 0.1n 0.1n 15.1n 40n)
vp1e p1e_s 0 pulse(0 {vdd} 0.25n 0.1n 0.1n 14.8n 40n)
vp1eb p1eb_s 0 pulse({vdd} 0 0.25n 0.1n 0.1n 14.8n 40n)
vpq pq_s 0 pulse(0 {vdd} 15.55n 0.1n 0.1n 4.3n 40n)
vpqb pqb_s 0 pulse({vdd} 0 15.55n 0.1n 0.1n 4.3n 40n)
* 100 ohm stands for the clock driver's last stage
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp1e p1e_s p1e 100
rp1eb p1eb_s p1eb 100
rpq pq_s pq 100
rpqb pqb_s pqb 100
vpda pda 0 0
vpdab pdab 0 {vdd}
* 1 in a mismatch sample, 0 in a nominal run (the header's switch); read by the control block
vmismatch mismatch_flag 0 {MC_MM_SWITCH}

xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 pda pdab vdd 0 reference_ladder

* slice inputs, 50 ohm per side
vinp1 inp1_s 0 {vcm+vd1/2}
vinn1 inn1_s 0 {vcm-vd1/2}
vinp2 inp2_s 0 {vcm+vd2/2}
vinn2 inn2_s 0 {vcm-vd2/2}
vinp3 inp3_s 0 {vcm+vd3/2}
vinn3 inn3_s 0 {vcm-vd3/2}
vinp4 inp4_s 0 {vcm+vd4/2}
vinn4 inn4_s 0 {vcm-vd4/2}
vinp5 inp5_s 0 {vcm+vd5/2}
vinn5 inn5_s 0 {vcm-vd5/2}
vinp6 inp6_s 0 {vcm+vd6/2}
vinn6 inn6_s 0 {vcm-vd6/2}
rinp1 inp1_s inp1 50
rinn1 inn1_s inn1 50
rinp2 inp2_s inp2 50
rinn2 inn2_s inn2 50
rinp3 inp3_s inp3 50
rinn3 inn3_s inn3 50
rinp4 inp4_s inp4 50
rinn4 inn4_s inn4 50
rinp5 inp5_s inp5 50
rinn5 inn5_s inn5 50
rinp6 inp6_s inp6 50
rinn6 inn6_s inn6 50

* input gates
* Each slice's input NMOS ride on its own input through a bootstrap of the MDAC's, as they
* ride on INP and INN in the stage. The thresholds are read from still inputs, which the
* lifted gate's level does not move.
xbootp1 inp1 gatep1 p1 p1b vdd 0 mdac_bootstrap
xbootn1 inn1 gaten1 p1 p1b vdd 0 mdac_bootstrap
xbootp2 inp2 gatep2 p1 p1b vdd 0 mdac_bootstrap
xbootn2 inn2 gaten2 p1 p1b vdd 0 mdac_bootstrap
xbootp3 inp3 gatep3 p1 p1b vdd 0 mdac_bootstrap
xbootn3 inn3 gaten3 p1 p1b vdd 0 mdac_bootstrap
xbootp4 inp4 gatep4 p1 p1b vdd 0 mdac_bootstrap
xbootn4 inn4 gaten4 p1 p1b vdd 0 mdac_bootstrap
xbootp5 inp5 gatep5 p1 p1b vdd 0 mdac_bootstrap
xbootn5 inn5 gaten5 p1 p1b vdd 0 mdac_bootstrap
xbootp6 inp6 gatep6 p1 p1b vdd 0 mdac_bootstrap
xbootn6 inn6 gaten6 p1 p1b vdd 0 mdac_bootstrap

* six slices, each its own instance for its own mismatch draw
xslice1 inp1 inn1 tap1 tap6 p1 p1b p1e p1eb pq pqb gatep1 gaten1 d1 vdd 0
+ comparator
xslice2 inp2 inn2 tap2 tap5 p1 p1b p1e p1eb pq pqb gatep2 gaten2 d2 vdd 0
+ comparator
xslice3 inp3 inn3 tap3 tap4 p1 p1b p1e p1eb pq pqb gatep3 gaten3 d3 vdd 0
+ comparator
xslice4 inp4 inn4 tap4 tap3 p1 p1b p1e p1eb pq pqb gatep4 gaten4 d4 vdd 0
+ comparator
xslice5 inp5 inn5 tap5 tap2 p1 p1b p1e p1eb pq pqb gatep5 gaten5 d5 vdd 0
+ comparator
xslice6 inp6 inn6 tap6 tap1 p1 p1b p1e p1eb pq pqb gatep6 gaten6 d6 vdd 0
+ comparator

* decision loads
* Estimated: the MDAC's reference switch logic and the route to it.
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 d5 0 10f
cload6 d6 0 10f

.control
set num_threads=1
option reltol=1e-4
save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(pq) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)

* ideal thresholds from the bench's reference
setplot const
let supply = @vsupply[dc]
let half = supply/2
let vcm_level = (@vinp1[dc] + @vinn1[dc])/2
set vhalf = $&half
let ideal = vector(6)
let ideal = (2*ideal - 5)*(@vrefp_source[dc] - @vrefn_source[dc])/8

* Bisection state for all six slices. The nominal search spans +-32 mV (four sigma of
* the slices' mismatch), and each common-mode search +-2 mV to 0.25 mV, on the
* grids of the wide spans below. A search that ends at an edge of its span runs again
* over the wide span (+-128 mV nominal, +-32 mV common mode).
* The trial count is a vector in a while loop, because repeat reads its count once,
* when the block is parsed.
let lo = ideal - 0.032
let hi = ideal + 0.032
let span_lo = lo
let span_hi = hi
let decided = vector(6)*0
let delay = vector(6)*0
let delay_at_hi = vector(6)*0 - 1
let nominal = vector(6)*0
let shift = vector(6)*0
let decision = vector(6)*0
let cms = vector(3)
let cms[0] = 0
let cms[1] = -0.025
let cms[2] = 0.025
let search = 0
* A mismatch sample bisects the thresholds at VCM alone, to 2 mV, which is all that the
* threshold rows read. A nominal run (signoff sim --samples 0) bisects to 0.5 mV, so that
* the common-mode searches after it can resolve the shift.
let searches = 3
let steps = 7
if @vmismatch[dc] > 0.5
  let searches = 1
  let steps = 5
end
let widened = 0
set first = 1

* nominal common mode first, then VCM - 25 mV and VCM + 25 mV
while search < searches
  let common = cms[search]
  set cm = $&common
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    let m1 = mid[0]
    let p1 = vcm_level + $cm + m1/2
    let n1 = vcm_level + $cm - m1/2
    alter vinp1 dc = $&p1
    alter vinn1 dc = $&n1
    let m2 = mid[1]
    let p2 = vcm_level + $cm + m2/2
    let n2 = vcm_level + $cm - m2/2
    alter vinp2 dc = $&p2
    alter vinn2 dc = $&n2
    let m3 = mid[2]
    let p3 = vcm_level + $cm + m3/2
    let n3 = vcm_level + $cm - m3/2
    alter vinp3 dc = $&p3
    alter vinn3 dc = $&n3
    let m4 = mid[3]
    let p4 = vcm_level + $cm + m4/2
    let n4 = vcm_level + $cm - m4/2
    alter vinp4 dc = $&p4
    alter vinn4 dc = $&n4
    let m5 = mid[4]
    let p5 = vcm_level + $cm + m5/2
    let n5 = vcm_level + $cm - m5/2
    alter vinp5 dc = $&p5
    alter vinn5 dc = $&n5
    let m6 = mid[5]
    let p6 = vcm_level + $cm + m6/2
    let n6 = vcm_level + $cm - m6/2
    alter vinp6 dc = $&p6
    alter vinn6 dc = $&n6
    * Each trial ends 0.1 ns before PQ falls. The output latch is transparent in PQ, so
    * D already holds the decision, and the fall of PQ cost a fifth of every trial.
    tran 200p 19.9n 0 1n

    * tap recovery from the sampling kick, first trial only
    if $first = 1
      let backs = vector(6)*0
      meas tran settled1 find v(tap1) at=15n
      let away1 = abs(v(tap1) - settled1)
      let backs[0] = vecmax((away1 gt 0.001)*(time lt 15e-9)*time)
      meas tran settled2 find v(tap2) at=15n
      let away2 = abs(v(tap2) - settled2)
      let backs[1] = vecmax((away2 gt 0.001)*(time lt 15e-9)*time)
      meas tran settled3 find v(tap3) at=15n
      let away3 = abs(v(tap3) - settled3)
      let backs[2] = vecmax((away3 gt 0.001)*(time lt 15e-9)*time)
      meas tran settled4 find v(tap4) at=15n
      let away4 = abs(v(tap4) - settled4)
      let backs[3] = vecmax((away4 gt 0.001)*(time lt 15e-9)*time)
      meas tran settled5 find v(tap5) at=15n
      let away5 = abs(v(tap5) - settled5)
      let backs[4] = vecmax((away5 gt 0.001)*(time lt 15e-9)*time)
      meas tran settled6 find v(tap6) at=15n
      let away6 = abs(v(tap6) - settled6)
      let backs[5] = vecmax((away6 gt 0.001)*(time lt 15e-9)*time)
      let latest = vecmax(backs)
      set latest_s = $&latest
      set first = 0
    end

    meas tran level1 find v(d1) at=19.85n
    meas tran level2 find v(d2) at=19.85n
    meas tran level3 find v(d3) at=19.85n
    meas tran level4 find v(d4) at=19.85n
    meas tran level5 find v(d5) at=19.85n
    meas tran level6 find v(d6) at=19.85n
    if level1 > $vhalf
      meas tran delay1 trig v(pq) val=$vhalf rise=1 targ v(d1) val=$vhalf rise=1
      set delay1_s = $&delay1
    else
      set delay1_s = 0
    end
    if level2 > $vhalf
      meas tran delay2 trig v(pq) val=$vhalf rise=1 targ v(d2) val=$vhalf rise=1
      set delay2_s = $&delay2
    else
      set delay2_s = 0
    end
    if level3 > $vhalf
      meas tran delay3 trig v(pq) val=$vhalf rise=1 targ v(d3) val=$vhalf rise=1
      set delay3_s = $&delay3
    else
      set delay3_s = 0
    end
    if level4 > $vhalf
      meas tran delay4 trig v(pq) val=$vhalf rise=1 targ v(d4) val=$vhalf rise=1
      set delay4_s = $&delay4
    else
      set delay4_s = 0
    end
    if level5 > $vhalf
      meas tran delay5 trig v(pq) val=$vhalf rise=1 targ v(d5) val=$vhalf rise=1
      set delay5_s = $&delay5
    else
      set delay5_s = 0
    end
    if level6 > $vhalf
      meas tran delay6 trig v(pq) val=$vhalf rise=1 targ v(d6) val=$vhalf rise=1
      set delay6_s = $&delay6
    else
      set delay6_s = 0
    end
    set level1_s = $&level1
    set level2_s = $&level2
    set level3_s = $&level3
    set level4_s = $&level4
    set level5_s = $&level5
    set level6_s = $&level6
    setplot const
    destroy all
    let decided[0] = $level1_s gt $vhalf
    let delay[0] = $delay1_s
    let decided[1] = $level2_s gt $vhalf
    let delay[1] = $delay2_s
    let decided[2] = $level3_s gt $vhalf
    let delay[2] = $delay3_s
    let decided[3] = $level4_s gt $vhalf
    let delay[3] = $delay4_s
    let decided[4] = $level5_s gt $vhalf
    let delay[4] = $delay5_s
    let decided[5] = $level6_s gt $vhalf
    let delay[5] = $delay6_s
    let hi = decided*mid + (1 - decided)*hi
    let lo = decided*lo + (1 - decided)*mid
    let delay_at_hi = decided*delay + (1 - decided)*delay_at_hi
    let step = step + 1
  end

  * search again if it ended at an edge
  let at_edge = vecmax((abs(lo - span_lo) lt 1e-7) + (abs(hi - span_hi) lt 1e-7))
  if at_edge > 0 and widened = 0
    let widened = 1
    if search = 0
      let lo = ideal - 0.128
      let hi = ideal + 0.128
      let delay_at_hi = vector(6)*0 - 1
      let steps = steps + 2
    else
      let lo = nominal - 0.032
      let hi = nominal + 0.032
      let steps = 8
    end
  else
    if search = 0
      let nominal = (lo + hi)/2
      let decision = delay_at_hi
    else
      let moved = (lo + hi)/2 - nominal
      let larger = abs(moved) gt abs(shift)
      let shift = larger*moved + (1 - larger)*shift
    end
    let search = search + 1
    let widened = 0
    let lo = nominal - 0.002
    let hi = nominal + 0.002
    let steps = 4
  end
  let span_lo = lo
  let span_hi = hi
end

* figures
let error = (nominal - ideal)*1000
let e1 = error[0]
echo error_1_mv = $&e1
let e2 = error[1]
echo error_2_mv = $&e2
let e3 = error[2]
echo error_3_mv = $&e3
let e4 = error[3]
echo error_4_mv = $&e4
let e5 = error[4]
echo error_5_mv = $&e5
let e6 = error[5]
echo error_6_mv = $&e6
* the common-mode shift, printed only where it was searched
if searches > 1
  let shift = shift*1000
  let s1 = shift[0]
  echo shift_1_mv = $&s1
  let s2 = shift[1]
  echo shift_2_mv = $&s2
  let s3 = shift[2]
  echo shift_3_mv = $&s3
  let s4 = shift[3]
  echo shift_4_mv = $&s4
  let s5 = shift[4]
  echo shift_5_mv = $&s5
  let s6 = shift[5]
  echo shift_6_mv = $&s6
end

* taps back within 1 mV, from P1 rising, to one time step
let tap_recovery_ns = ($latest_s - 0.3e-9)*1e9
echo tap_recovery_ns = $&tap_recovery_ns

* A slice whose upper bound never moved has no decision at small overdrive, so
* the decision time is left unprinted.
if vecmin(decision) > 0
  let decision_ns = vecmax(decision)*1e9
  echo decision_ns = $&decision_ns
end
.endc

.end
