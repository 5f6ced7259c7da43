* bias block testbench
* Run from the project's root with ngspice -b benches/block/bias_tb.sp. The corner is
* the section named on the .lib line (tt, ss_cold or ff_hot in corners.lib).
.lib corners.lib tt
.include ../../cells/bias.spice

* run settings, changed with alterparam between the runs
* The supply's corner sits at t_ramp, 1 s unless the ramp run alters it, so that no
* other source's breakpoint can fall on it.
.param vdd_start=vdd pd_high=vdd t_wake=1u t_sleep=6u t_rewake=8u t_ramp=1
.param code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies
* The cell has its own source, so that its current is not mixed with the loads.
vbias_supply vdd_bias 0 pwl(0 {vdd_start} {t_ramp} {vdd})
vload_supply vdd_load 0 pwl(0 {vdd_start} {t_ramp} {vdd})

* reference, 10 uA from the supply with 0.2 V of compliance
* Its source follows the cell's supply but is metered apart from it.
vref_supply ref_supply 0 pwl(0 {vdd_start} {t_ramp} {vdd})
bref ref_supply iref i=10u*min(1, max(0, (v(ref_supply)-v(iref))/0.2))
cpin iref 0 0.1p

* power-down and static trim code, each through 1 kohm as in the fixture
vpd pd_source 0 pwl(0 {pd_high} {t_wake} {pd_high} {t_wake+10n} 0 {t_sleep} 0 {t_sleep+10n} {pd_high}
+ {t_rewake} {pd_high} {t_rewake+10n} 0)
rpd pd_source pd 1k
vtrim0 trim_source0 0 {bit0*vdd}
vtrim1 trim_source1 0 {bit1*vdd}
vtrim2 trim_source2 0 {bit2*vdd}
vtrim3 trim_source3 0 {bit3*vdd}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k

xbias vdd_bias 0 iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb bias

* line loads of the other blocks
cvbp_load vbp 0 2p
cvcasc_load vcasc 0 1p
cvbst_load vbst 0 3p
cpdb_load pdb 0 0.5p

* I0 probe, one PMOS unit on vbp into 0.7 V
xprobe_source i0_probe vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe i0_probe 0 0.7

* FVF at I0 without a capacitor, and a cascoded copy into a G level of 0.6 V
* Shunts and copies are the integrator's W = 3.5, L = 3 units, as in the wake replica.
xfvf_source g_fvf vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfvf_follower g_fvf vcasc x_fvf 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfvf_shunt x_fvf g_fvf 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfvf_copy x_copy g_fvf 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfvf_cascode g_level vcasc x_copy 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vg_level g_level 0 0.6
cx_fvf x_fvf 0 0.1p

* integrator half: PMOS unit on vbp, six on vbst, 10 pF and 0.55 pF of gates on G
xhalf_source g_half vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_boost1 g_half vbst vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_boost2 g_half vbst vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_boost3 g_half vbst vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_boost4 g_half vbst vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_boost5 g_half vbst vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_boost6 g_half vbst vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalf_cap g_half 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
chalf_gates g_half 0 0.55p
xhalf_follower g_half vcasc x_half 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhalf_shunt x_half g_half 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xhalf_clamp g_half pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cx_half x_half 0 0.1p

.save v(vbp) v(vcasc) v(vbst) v(g_half) v(x_fvf) v(vdd_bias) v(iref)
.save i(vbias_supply) i(vref_supply) i(vprobe)
.save v(xbias.trip) v(xbias.g_rep)
.save @m.xhalf_shunt.msky130_fd_pr__nfet_01v8[id] @m.xbias.xrep_shunt.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xtrim_copy.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xvbp_diode1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xvbp_diode2.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xvbp_diode3.msky130_fd_pr__pfet_01v8[id] @m.xbias.xvbp_diode4.msky130_fd_pr__pfet_01v8[id]
.save @m.xfvf_follower.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_follower.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfvf_shunt.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_shunt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfvf_cascode.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_cascode.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfvf_copy.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_copy.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
* A failed measure leaves this value behind, and is then printed as failed.
let none = -1e30

* The sweep's tables are made before the first analysis, so that they live in the
* constant plot and stay in reach from every later run.
let i0_code = vector(16)
let drift_code = vector(16)
let x_code = vector(16)
let ptrim_code = vector(16)
let dac_code = vector(16)
let failures = 0
let k = 0

* wake run at code 7: pd falls at 1 us, rises at 6 us and falls again at 8 us
tran 2n 11u
let t_pd = 1.005u
let vbp_final = none
let vcasc_final = none
let g_final = none
let i_final = none
let supply = none
let pd_current = none
meas tran vbp_final avg v(vbp) from=5u to=5.5u
meas tran vcasc_final avg v(vcasc) from=5u to=5.5u
meas tran g_final avg v(g_half) from=5u to=5.5u
meas tran i_final avg @m.xhalf_shunt.msky130_fd_pr__nfet_01v8[id] from=5u to=5.5u
meas tran supply avg i(vbias_supply) from=5u to=5.5u
let iref_pin_v = none
let iref_current = none
meas tran iref_pin_v avg v(iref) from=5u to=5.5u
meas tran iref_current avg i(vref_supply) from=5u to=5.5u
let pd_sum = i(vbias_supply) + i(vref_supply)
meas tran pd_current avg pd_sum from=7.5u to=8u
let iref_ua = none
let supply_ua = none
let powerdown_ua = none
if iref_current > -1e20
  let iref_ua = -1e6*iref_current
end
if supply > -1e20
  let supply_ua = -1e6*supply
end
if pd_current > -1e20
  let powerdown_ua = -1e6*pd_current
end

* start-up to 2 %
let vbp_error = abs(v(vbp) - vbp_final)/abs(vbp_final)
let vcasc_error = abs(v(vcasc) - vcasc_final)/abs(vcasc_final)
let t_vbp = none
let t_vcasc = none
meas tran t_vbp when vbp_error=0.02 cross=last from=1u to=5.5u
meas tran t_vcasc when vcasc_error=0.02 cross=last from=1u to=5.5u
let startup_vbp_us = 1e6*(t_vbp - t_pd)
let startup_vcasc_us = 1e6*(t_vcasc - t_pd)

* end of the wake boost, taken where vbst leaves the vbp level by 0.1 V
let vbst_off = vbp_final + 0.1
let t_boost = none
meas tran t_boost when v(vbst)=vbst_off rise=1 from=1.05u to=5.5u
let boost_end_us = 1e6*(t_boost - t_pd)
let vbst_during = none
let vbp_during = none
let replica_g_end = none
let half_g_end = none
let replica_i_peak = none
let vbp_kick = none
let vbp_kick_min = none
* The windows below hang on t_boost, so they are only measured when it exists.
if t_boost > 0
  let t_before = t_boost - 50n
  let t_after = t_boost + 0.3u
  meas tran vbst_during find v(vbst) at=$&t_before
  meas tran vbp_during find v(vbp) at=$&t_before
  meas tran replica_g_end max v(xbias.g_rep) from=1u to=$&t_boost
  meas tran half_g_end find v(g_half) at=$&t_boost
  meas tran replica_i_peak max @m.xbias.xrep_shunt.msky130_fd_pr__nfet_01v8[id] from=1u to=$&t_boost
  meas tran vbp_kick max v(vbp) from=$&t_boost to=$&t_after
  meas tran vbp_kick_min min v(vbp) from=$&t_boost to=$&t_after
end
let vbst_offset_mv = none
if (vbst_during > -1e20) & (vbp_during > -1e20)
  let vbst_offset_mv = 1e3*(vbst_during - vbp_during)
end
let replica_i_end_pct = none
if (replica_i_peak > -1e20) & (i_final > 0)
  let replica_i_end_pct = 100*replica_i_peak/i_final
end
let vbp_kick_mv = none
if (vbp_kick > -1e20) & (vbp_kick_min > -1e20) & (vbp_final > -1e20)
  let vbp_kick_mv = 1e3*abs(vbp_kick - vbp_final)
  if abs(vbp_kick_min - vbp_final) > abs(vbp_kick - vbp_final)
    let vbp_kick_mv = 1e3*abs(vbp_kick_min - vbp_final)
  end
end

* time to 98 % of the quiescent G, replica against the integrator half
let half_g_peak = none
meas tran half_g_peak max v(g_half) from=1u to=5.5u
let g_target = 0.98*g_final
let t_replica_q = none
let t_half_q = none
meas tran t_replica_q when v(xbias.g_rep)=g_target rise=1 from=1u to=5.5u
meas tran t_half_q when v(g_half)=g_target rise=1 from=1u to=5.5u
let replica_q_us = 1e6*(t_replica_q - t_pd)
let half_q_us = 1e6*(t_half_q - t_pd)
let half_error = abs(v(g_half) - g_final)/abs(g_final)
let t_half_settle = none
meas tran t_half_settle when half_error=0.01 cross=last from=1u to=5.5u
let half_settle_us = 1e6*(t_half_settle - t_pd)
let t_boost2 = none
meas tran t_boost2 when v(vbst)=vbst_off rise=1 from=8.05u to=11u
let boost_end2_us = 1e6*(t_boost2 - 8.005u)

* Vds - Vdsat at the end of the wake run
let margin_follower_mv = none
let margin_shunt_mv = none
let margin_cascode_mv = none
let margin_copy_mv = none
let vds_margin = @m.xfvf_follower.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf_follower.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_follower_mv avg vds_margin from=5u to=5.5u
let vds_margin = @m.xfvf_shunt.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf_shunt.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_shunt_mv avg vds_margin from=5u to=5.5u
let vds_margin = @m.xfvf_cascode.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf_cascode.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_cascode_mv avg vds_margin from=5u to=5.5u
let vds_margin = @m.xfvf_copy.msky130_fd_pr__nfet_01v8[vds] - @m.xfvf_copy.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_copy_mv avg vds_margin from=5u to=5.5u
let margin_follower_mv = 1e3*margin_follower_mv
let margin_shunt_mv = 1e3*margin_shunt_mv
let margin_cascode_mv = 1e3*margin_cascode_mv
let margin_copy_mv = 1e3*margin_copy_mv

foreach name iref_ua iref_pin_v vbp_final vcasc_final g_final supply_ua powerdown_ua startup_vbp_us startup_vcasc_us boost_end_us vbst_offset_mv replica_g_end replica_i_end_pct half_g_end half_g_peak replica_q_us half_q_us half_settle_us vbp_kick_mv boost_end2_us margin_follower_mv margin_shunt_mv margin_cascode_mv margin_copy_mv
  let value = none
  let value = $name
  if value > -1e20
    echo $name = $&value
  else
    echo $name = failed
  end
end
if (replica_q_us > 0) & (half_q_us > 0)
  let replica_timing_ratio = replica_q_us/half_q_us
  echo replica_timing_ratio = $&replica_timing_ratio
else
  echo replica_timing_ratio = failed
end

* code sweep, one run a code
* Each code starts from power-down, released at 0.5 us, because a step from one code
* to the next is still far from settled 0.15 us later. The DAC is read from 2.5 to 3 us,
* and its drift from the half microsecond before shows that it has settled.
alterparam t_wake=0.5u
alterparam t_sleep=20u
alterparam t_rewake=21u
let k = 0
while k < 16
  alterparam code=$&k
  reset
  tran 5n 3u
  let i0_step = none
  let i0_early = none
  let x_step = none
  let ptrim_step = none
  let dac_step = none
  meas tran i0_step avg i(vprobe) from=2.5u to=3u
  meas tran i0_early avg i(vprobe) from=2u to=2.5u
  meas tran x_step avg v(x_fvf) from=2.5u to=3u
  let ptrim_current = abs(@m.xbias.xtrim_copy.msky130_fd_pr__pfet_01v8[id])
  meas tran ptrim_step avg ptrim_current from=2.5u to=3u
  let dac_current = abs(@m.xbias.xvbp_diode1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xvbp_diode2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xvbp_diode3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xvbp_diode4.msky130_fd_pr__pfet_01v8[id])
  meas tran dac_step avg dac_current from=2.5u to=3u
  if (i0_step < -1e20) | (i0_early < -1e20) | (x_step < -1e20) | (ptrim_step < -1e20) | (dac_step < -1e20)
    let failures = failures + 1
  else
    let i0_code[k] = 1e6*i0_step
    let drift_code[k] = 100*abs(i0_step - i0_early)/i0_step
    let x_code[k] = x_step
    let ptrim_code[k] = 1e6*ptrim_step
    let dac_code[k] = 1e6*dac_step/4
  end

  * start-up at code 0
  if k = 0
    let t_pd = 0.505u
    let vbp_final = none
    let vcasc_final = none
    meas tran vbp_final avg v(vbp) from=2.5u to=3u
    meas tran vcasc_final avg v(vcasc) from=2.5u to=3u
    let vbp_error = abs(v(vbp) - vbp_final)/abs(vbp_final)
    let vcasc_error = abs(v(vcasc) - vcasc_final)/abs(vcasc_final)
    let t_vbp = none
    let t_vcasc = none
    meas tran t_vbp when vbp_error=0.02 cross=last from=0.5u to=3u
    meas tran t_vcasc when vcasc_error=0.02 cross=last from=0.5u to=3u
    let startup_vbp_code0_us = 1e6*(t_vbp - t_pd)
    let startup_vcasc_code0_us = 1e6*(t_vcasc - t_pd)
    foreach name startup_vbp_code0_us startup_vcasc_code0_us
      let value = none
      let value = $name
      if value > -1e20
        echo $name = $&value
      else
        echo $name = failed
      end
    end
  end
  let k = k + 1
end

* the cell's law, I0 = ptrim (16 + 2.7 code) / 24, with ptrim as measured at each code
if failures = 0
  let law = ptrim_code*(16 + 2.7*vector(16))/24
  let i0_law_error_pct = 100*(i0_code - law)/law
  let dac_law_error_pct = 100*(dac_code - law)/law
  let i0_code0_ua = i0_code[0]
  let i0_code7_ua = i0_code[7]
  let i0_code15_ua = i0_code[15]
  let ptrim_ua = mean(ptrim_code)
  let ptrim_spread_pct = 100*(vecmax(ptrim_code) - vecmin(ptrim_code))/ptrim_ua
  let x_code0 = x_code[0]
  let x_code7 = x_code[7]
  let x_code15 = x_code[15]
  let x_min = vecmin(x_code)
  let x_max = vecmax(x_code)
  let i0_error_max_pct = vecmax(abs(i0_law_error_pct))
  let dac_error_max_pct = vecmax(abs(dac_law_error_pct))
  let i0_drift_max_pct = vecmax(drift_code)
  let steps = i0_code[1,15] - i0_code[0,14]
  let i0_step_min_ua = vecmin(steps)
  let i0_step_max_ua = vecmax(steps)
  foreach name i0_code0_ua i0_code7_ua i0_code15_ua ptrim_ua ptrim_spread_pct i0_error_max_pct dac_error_max_pct i0_drift_max_pct i0_step_min_ua i0_step_max_ua x_code0 x_code7 x_code15 x_min x_max
    let value = $name
    echo $name = $&value
  end
  let k = 0
  while k < 16
    let value = i0_code[k]
    echo dac_ua_code$&k = $&value
    let value = i0_law_error_pct[k]
    echo law_error_pct_code$&k = $&value
    let k = k + 1
  end
else
  foreach name i0_code0_ua i0_code7_ua i0_code15_ua ptrim_ua ptrim_spread_pct i0_error_max_pct dac_error_max_pct i0_drift_max_pct i0_step_min_ua i0_step_max_ua x_code0 x_code7 x_code15 x_min x_max
    echo $name = failed
  end
end

* supply ramp: vdd from 0 to full in 10 us with pd held low, code 7
alterparam code=7
alterparam t_ramp=10u
alterparam vdd_start=0
alterparam pd_high=0
reset
tran 5n 13u
let vbp_final = none
let vcasc_final = none
let g_ramp = none
meas tran vbp_final avg v(vbp) from=12.5u to=13u
meas tran vcasc_final avg v(vcasc) from=12.5u to=13u
meas tran g_ramp avg v(g_half) from=12.5u to=13u
let vbp_error = abs(v(vbp) - vbp_final)/abs(vbp_final)
let vcasc_error = abs(v(vcasc) - vcasc_final)/abs(vcasc_final)
let t_vbp = none
let t_vcasc = none
meas tran t_vbp when vbp_error=0.02 cross=last from=1u to=13u
meas tran t_vcasc when vcasc_error=0.02 cross=last from=1u to=13u
* A negative start-up time means that the line was within 2 % before the ramp ended.
let startup_ramp_vbp_us = 1e6*(t_vbp - 10u)
let startup_ramp_vcasc_us = 1e6*(t_vcasc - 10u)
* With pd low the latch can power up in either state. A trip pulse after 6 us
* shows that a boost ran during the ramp.
let trip_max_v = none
meas tran trip_max_v max v(xbias.trip) from=6u to=13u
let ramp_trip_max_v = trip_max_v
let g_ramp_target = 0.98*g_ramp
let t_half_ready = none
meas tran t_half_ready when v(g_half)=g_ramp_target rise=1 from=1u to=13u
let ramp_half_ready_us = 1e6*(t_half_ready - 10u)
foreach name startup_ramp_vbp_us startup_ramp_vcasc_us ramp_trip_max_v ramp_half_ready_us g_ramp
  let value = none
  let value = $name
  if value > -1e20
    echo $name = $&value
  else
    echo $name = failed
  end
end
.endc
.end
