* bias block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../cells/bias.spice

* run settings, changed with alterparam between the three runs
.param vdd_start=vdd pd_high=vdd t_wake=1u t_sleep=6u t_rewake=8u
.param code=7 sweep=0 t_sweep=2u t_code=0.25u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies
* The cell has its own source, so that its current is not mixed with the loads.
vbias_supply vdd_bias 0 pwl(0 {vdd_start} 10u {vdd})
vload_supply vdd_load 0 pwl(0 {vdd_start} 10u {vdd})
vref_supply ref_supply 0 1.8

* reference current, 10 uA with 0.1 V of compliance so that an open pin is legal
* Above the rail the source sinks, as a real source clamps its output at its rail.
biref ref_supply iref i=10u*min(1, max(-1, (v(ref_supply)-v(iref))/0.1))
cpin iref 0 0.1p

* power-down and trim pins
* In the sweep run every code is held for t_code, from code 0 at t_sweep.
vpd pd 0 pwl(0 {pd_high} {t_wake} {pd_high} {t_wake+10n} 0 {t_sleep} 0 {t_sleep+10n} {pd_high}
+ {t_rewake} {pd_high} {t_rewake+10n} 0)
vtrim0_static trim0 trim0_step {bit0*vdd}
vtrim0_step trim0_step 0 pulse(0 {sweep*vdd} {t_sweep+t_code} 5n 5n {t_code-5n} {2*t_code})
vtrim1_static trim1 trim1_step {bit1*vdd}
vtrim1_step trim1_step 0 pulse(0 {sweep*vdd} {t_sweep+2*t_code} 5n 5n {2*t_code-5n} {4*t_code})
vtrim2_static trim2 trim2_step {bit2*vdd}
vtrim2_step trim2_step 0 pulse(0 {sweep*vdd} {t_sweep+4*t_code} 5n 5n {4*t_code-5n} {8*t_code})
vtrim3_static trim3 trim3_step {bit3*vdd}
vtrim3_step trim3_step 0 pulse(0 {sweep*vdd} {t_sweep+8*t_code} 5n 5n {8*t_code-5n} {16*t_code})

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
xfvf_source g_fvf vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfvf_follower g_fvf vcasc x_fvf 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfvf_shunt x_fvf g_fvf 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfvf_copy x_copy g_fvf 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
xhalf_shunt x_half g_half 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhalf_clamp g_half pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cx_half x_half 0 0.1p

.save v(vbp) v(vcasc) v(vbst) v(g_half) v(x_fvf) v(vdd_bias) v(iref)
.save i(vbias_supply) i(vref_supply) i(vprobe)
.save v(xbias.trip) v(xbias.g_rep)
.save @m.xhalf_shunt.msky130_fd_pr__nfet_01v8[id] @m.xbias.xrep_shunt.msky130_fd_pr__nfet_01v8[id]
.save @m.xfvf_follower.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_follower.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfvf_shunt.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_shunt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfvf_cascode.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_cascode.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfvf_copy.msky130_fd_pr__nfet_01v8[vds] @m.xfvf_copy.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
* A failed measure leaves this value behind, and is then printed as failed.
let none = -1e30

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

* code sweep: pd falls at 0.5 us with code 0, then codes 0 to 15 from 2 us on
alterparam code=0
alterparam sweep=1
alterparam t_wake=0.5u
alterparam t_sleep=20u
alterparam t_rewake=21u
reset
tran 2n 6u
let t_pd = 0.505u
let vbp_final = none
let vcasc_final = none
meas tran vbp_final avg v(vbp) from=1.8u to=2u
meas tran vcasc_final avg v(vcasc) from=1.8u to=2u
let vbp_error = abs(v(vbp) - vbp_final)/abs(vbp_final)
let vcasc_error = abs(v(vcasc) - vcasc_final)/abs(vcasc_final)
let t_vbp = none
let t_vcasc = none
meas tran t_vbp when vbp_error=0.02 cross=last from=0.5u to=2u
meas tran t_vcasc when vcasc_error=0.02 cross=last from=0.5u to=2u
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
let i0_code = vector(16)
let x_code = vector(16)
let k = 0
let failures = 0
while k < 16
  let t_start = 2u + k*0.25u + 0.15u
  let t_stop = 2u + (k + 1)*0.25u - 0.01u
  let i0_step = none
  let x_step = none
  meas tran i0_step avg i(vprobe) from=$&t_start to=$&t_stop
  meas tran x_step avg v(x_fvf) from=$&t_start to=$&t_stop
  if (i0_step < -1e20) | (x_step < -1e20)
    let failures = failures + 1
  end
  let i0_code[k] = 1e6*i0_step
  let x_code[k] = x_step
  let k = k + 1
end
if failures = 0
  * the table's law, I0 = ntrim (16 + 2.7 code) / 24, taken against code 0
  let nominal = i0_code[0]*(16 + 2.7*vector(16))/16
  let error_pct = 100*(i0_code - nominal)/nominal
  let i0_code0_ua = i0_code[0]
  let i0_code7_ua = i0_code[7]
  let i0_code15_ua = i0_code[15]
  let x_code0 = x_code[0]
  let x_code7 = x_code[7]
  let x_code15 = x_code[15]
  let x_min = vecmin(x_code)
  let x_max = vecmax(x_code)
  let i0_error_max_pct = vecmax(abs(error_pct))
  let steps = i0_code[1,15] - i0_code[0,14]
  let i0_step_min_ua = vecmin(steps)
  foreach name i0_code0_ua i0_code7_ua i0_code15_ua i0_error_max_pct i0_step_min_ua x_code0 x_code7 x_code15 x_min x_max
    let value = none
    let value = $name
    echo $name = $&value
  end
  let k = 0
  while k < 16
    let value = i0_code[k]
    echo dac_ua_code$&k = $&value
    let k = k + 1
  end
else
  echo i0_code0_ua = failed
  echo i0_code7_ua = failed
  echo i0_code15_ua = failed
end

* supply ramp: vdd from 0 to full in 10 us with pd held low, code 7
alterparam code=7
alterparam sweep=0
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
