combiner octant routing, settling and drain glitch at 16 MHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/rebquad_next_stage.spice

* SUPPLIES
* The combiner has its own avdd so its drivers' current is measured alone.
vdd_core vdd 0 {vdd}
vdd_comb vdd_comb 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* SHAPER STAND-INS
* Mirrors of one resistor-fed lvt diode give 36, 18, 45 and 9 uA at tt. A plain
* divider is avoided because its fixed gate voltage cuts the lvt sources off
* at slow_cold.
xref_res ref 0 0 sky130_fd_pr__res_high_po w=1 l=320 $ 104 kohm, about 9 uA into the diode at tt
xref_diode ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ unit device, L 2 um so the copies stay stiff over a 0.4 V drain swing
xsrc_sp src_sp ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ four units, 36 uA at tt
xsrc_sn src_sn ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 18 uA at tt
xsrc_cp src_cp ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ five units, 45 uA at tt
xsrc_cn src_cn ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ one unit, 9 uA at tt
vam_sp src_sp s_p 0
vam_sn src_sn s_n 0
vam_cp src_cp c_p 0
vam_cn src_cn c_n 0

* OCTANT SELECTS
* Octants 0 to 7 in order, then jumps of three octants so that two or three
* selects change on one edge. Each PWL carries the complement of its select.
ven en_b 0 pwl 0n {vdd} 300n {vdd} 300.1n 0
vsel sel_b 0 pwl 0n {vdd} 562.5n {vdd} 562.6n 0 687.5n 0 687.6n {vdd} 812.5n {vdd} 812.6n 0 937.5n 0 937.6n {vdd} 1125n {vdd} 1125.1n 0 1250n 0 1250.1n {vdd} 1375n {vdd} 1375.1n 0 1500n 0 1500.1n {vdd}
vneg_sin neg_sin_b 0 pwl 0n {vdd} 750n {vdd} 750.1n 0 1000n 0 1000.1n {vdd} 1125n {vdd} 1125.1n 0 1187.5n 0 1187.6n {vdd} 1250n {vdd} 1250.1n 0 1375n 0 1375.1n {vdd} 1437.5n {vdd} 1437.6n 0 1500n 0 1500.1n {vdd}
vneg_cos neg_cos_b 0 pwl 0n {vdd} 625n {vdd} 625.1n 0 875n 0 875.1n {vdd} 1062.5n {vdd} 1062.6n 0 1125n 0 1125.1n {vdd} 1250n {vdd} 1250.1n 0 1312.5n 0 1312.6n {vdd} 1375n {vdd} 1375.1n 0 1500n 0 1500.1n {vdd}
xinv_en en_b 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_2
xinv_sel sel_b 0 0 vdd_logic vdd_logic sel sky130_fd_sc_hd__inv_2
xinv_neg_sin neg_sin_b 0 0 vdd_logic vdd_logic neg_sin sky130_fd_sc_hd__inv_2
xinv_neg_cos neg_cos_b 0 0 vdd_logic vdd_logic neg_cos sky130_fd_sc_hd__inv_2

* BLOCK AND NEXT STAGE
xcombiner vdd_comb 0 en sel neg_sin neg_cos s_p s_n c_p c_n sin_p sin_n cos_p cos_n rebquad_combiner
xnext_sin vdd 0 sin_p sin_n rebquad_next_stage
xnext_cos vdd 0 cos_p cos_n rebquad_next_stage

.control
set num_threads=1
option reltol=1e-4
save v(sin_p) v(sin_n) v(cos_p) v(cos_n) v(s_p) v(s_n) v(c_p) v(c_n) i(vdd_comb) i(vam_sp) i(vam_sn) i(vam_cp) i(vam_cn)
tran 0.05n 1565n 0 0.2n
linearize

* SEQUENCE
* Samples sit on a 0.05 ns grid, and every time below is a sample index
* (62.5 ns is 1250, the first edge at 500 ns is 10000).
let grid = 0.05e-9
let period = 1250
let start = 10000
let steps = 17
compose sel_seq values 0 1 1 0 0 1 1 0 0 0 1 1 0 0 1 1 0
compose sin_seq values 0 0 0 0 1 1 1 1 0 0 1 0 1 1 0 1 0
compose cos_seq values 0 0 1 1 1 1 0 0 0 1 0 0 1 0 1 1 0
let out_sin_p = v(sin_p)
let out_sin_n = v(sin_n)
let out_cos_p = v(cos_p)
let out_cos_n = v(cos_n)
let sin_diff = out_sin_p - out_sin_n
let cos_diff = out_cos_p - out_cos_n
let drain_sp = v(s_p)
let drain_sn = v(s_n)
let drain_cp = v(c_p)
let drain_cn = v(c_n)
let current_sp = i(vam_sp)
let current_sn = i(vam_sn)
let current_cp = i(vam_cp)
let current_cn = i(vam_cn)
let supply = i(vdd_comb)

* ROUTED LOADS
* Interval 0 is the rest state while en is low, which must route as octant 0.
* For each interval and shaper output, the load it feeds under the routing
* table: 0 sin_p, 1 sin_n, 2 cos_p, 3 cos_n.
let load_of = vector(4*(steps+1))
let k = 0
while k lt steps + 1
  if k eq 0
    let sel = 0
    let ns = 0
    let nc = 0
  else
    let sel = sel_seq[k-1]
    let ns = sin_seq[k-1]
    let nc = cos_seq[k-1]
  end
  let load_of[4*k] = (1-sel)*ns + sel*(2 + nc)
  let load_of[4*k+1] = (1-sel)*(1-ns) + sel*(3 - nc)
  let load_of[4*k+2] = (1-sel)*(2 + nc) + sel*ns
  let load_of[4*k+3] = (1-sel)*(3 - nc) + sel*(1-ns)
  let k = k + 1
end

* SETTLED VALUES AND ROUTING
* Each load's resistance is estimated from its settled voltage and the current
* the routing table sends it; a wrong route moves the estimate by 20% or more.
let resistance = vector(4*(steps+1))
let sin_settled = vector(steps+1)
let cos_settled = vector(steps+1)
let drain_settled = vector(4*(steps+1))
let load_settled = vector(4*(steps+1))
let lift = 0
let k = 0
while k lt steps + 1
  let at = start - 30 + k*period
  if k eq 0
    let at = 5800
  end
  let sin_settled[k] = sin_diff[at]
  let cos_settled[k] = cos_diff[at]
  let volts = vector(4)
  let volts[0] = out_sin_p[at]
  let volts[1] = out_sin_n[at]
  let volts[2] = out_cos_p[at]
  let volts[3] = out_cos_n[at]
  let amps = vector(4)
  let amps[0] = current_sp[at]
  let amps[1] = current_sn[at]
  let amps[2] = current_cp[at]
  let amps[3] = current_cn[at]
  let drains = vector(4)
  let drains[0] = drain_sp[at]
  let drains[1] = drain_sn[at]
  let drains[2] = drain_cp[at]
  let drains[3] = drain_cn[at]
  let j = 0
  while j lt 4
    let load = load_of[4*k+j]
    let resistance[4*k+load] = volts[load]/amps[j]
    let drain_settled[4*k+j] = drains[j]
    let load_settled[4*k+j] = volts[load]
    let candidates = vector(2)
    let candidates[0] = lift
    let candidates[1] = drains[j] - volts[load]
    let lift = vecmax(candidates)
    let j = j + 1
  end
  let k = k + 1
end
let load_mean = mean(resistance)
let routing_errors = 0
let k = 0
while k lt 4*(steps+1)
  if abs(resistance[k]/load_mean - 1) gt 0.1
    let routing_errors = routing_errors + 1
  end
  let k = k + 1
end

* RESIDUE AT MID-INTERVAL
* The load pole alone leaves exp(-31 ns/tau). The residue is also expressed as
* an apparent edge delay, whose spread over the steps is the part that is not a
* plain delay of the load pole.
let residue = 0
let delays = vector(2*steps)
let counted = 0
let k = 1
while k lt steps + 1
  let at = start + (k-1)*period + 620
  let step_sin = sin_settled[k] - sin_settled[k-1]
  let step_cos = cos_settled[k] - cos_settled[k-1]
  if abs(step_sin) gt 0.02
    let fraction = (sin_settled[k] - sin_diff[at])/step_sin
    let candidates = vector(2)
    let candidates[0] = residue
    let candidates[1] = abs(fraction)
    let residue = vecmax(candidates)
    let delays[counted] = fraction
    let counted = counted + 1
  end
  if abs(step_cos) gt 0.02
    let fraction = (cos_settled[k] - cos_diff[at])/step_cos
    let candidates = vector(2)
    let candidates[0] = residue
    let candidates[1] = abs(fraction)
    let residue = vecmax(candidates)
    let delays[counted] = fraction
    let counted = counted + 1
  end
  let k = k + 1
end

* DRAIN EXCURSION
* Over the first 31 ns of each interval, how far each shaper drain rises above
* both its old and its new load beyond its settled lift, or falls below both.
* A drain left without a path would rise towards avdd here.
let glitch = 0
let k = 1
while k lt steps + 1
  let first = start + (k-1)*period
  let last = first + 620
  let j = 0
  while j lt 4
    if j eq 0
      let drain = drain_sp[first,last]
    end
    if j eq 1
      let drain = drain_sn[first,last]
    end
    if j eq 2
      let drain = drain_cp[first,last]
    end
    if j eq 3
      let drain = drain_cn[first,last]
    end
    let old = load_of[4*(k-1)+j]
    let new = load_of[4*k+j]
    if old eq 0
      let old_load = out_sin_p[first,last]
    end
    if old eq 1
      let old_load = out_sin_n[first,last]
    end
    if old eq 2
      let old_load = out_cos_p[first,last]
    end
    if old eq 3
      let old_load = out_cos_n[first,last]
    end
    if new eq 0
      let new_load = out_sin_p[first,last]
    end
    if new eq 1
      let new_load = out_sin_n[first,last]
    end
    if new eq 2
      let new_load = out_cos_p[first,last]
    end
    if new eq 3
      let new_load = out_cos_n[first,last]
    end
    let high = (old_load gt new_load)*old_load + (old_load le new_load)*new_load
    let low = (old_load gt new_load)*new_load + (old_load le new_load)*old_load
    let settled_lift = drain_settled[4*k+j] - load_settled[4*k+j]
    let candidates = vector(3)
    let candidates[0] = glitch
    let candidates[1] = vecmax(drain - high) - settled_lift
    let candidates[2] = vecmax(low - drain)
    let glitch = vecmax(candidates)
    let j = j + 1
  end
  let k = k + 1
end

* LOAD TIME CONSTANT
* Octant 3 to 4 flips the sine pair; tau from its 10 to 90% fall.
let first = start + 4*period
let window = sin_diff[first,first+period-40]
let level_10 = 0.9*sin_settled[4] + 0.1*sin_settled[5]
let level_90 = 0.1*sin_settled[4] + 0.9*sin_settled[5]
let samples_10 = length(window)*mean(window gt level_10)
let samples_90 = length(window)*mean(window gt level_90)
let load_tau_ns = (samples_90 - samples_10)*grid/ln(9)*1e9
let fractions = delays[0,counted-1]
let edge_delays = 31 + load_tau_ns*ln(fractions)
let edge_delay_ns = mean(edge_delays)
let edge_delay_spread_ns = vecmax(edge_delays) - vecmin(edge_delays)

* SUPPLY CURRENT
* Off current is taken at the end of 200 ns with en low.
let off_current_na = -1e9*mean(supply[4000,5980])
let driver_current_ua = -1e6*mean(supply[start,start+16*period])

* FIGURES
let k = 0
while k lt 8
  let value = 1000*sin_settled[k+1]
  echo "sin_diff_mv_$&k = $&value"
  let value = 1000*cos_settled[k+1]
  echo "cos_diff_mv_$&k = $&value"
  let k = k + 1
end
let load_kohm = load_mean/1000
let residue_pct = 100*residue
let residue_pole_pct = 100*exp(-31/load_tau_ns)
let drain_glitch_mv = 1000*glitch
let drain_lift_mv = 1000*lift
echo "load_kohm = $&load_kohm"
echo "routing_errors = $&routing_errors"
echo "residue_pct = $&residue_pct"
echo "load_tau_ns = $&load_tau_ns"
echo "residue_pole_pct = $&residue_pole_pct"
echo "edge_delay_ns = $&edge_delay_ns"
echo "edge_delay_spread_ns = $&edge_delay_spread_ns"
echo "drain_glitch_mv = $&drain_glitch_mv"
echo "drain_lift_mv = $&drain_lift_mv"
echo "driver_current_ua = $&driver_current_ua"
echo "off_current_na = $&off_current_na"
.endc
.end
