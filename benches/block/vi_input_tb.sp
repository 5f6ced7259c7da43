vi_input block testbench
* Run from the project's root with ngspice -b benches/block/vi_input_tb.sp. The corner is
* the section named on the .lib line (tt, ss_cold or ff_hot in corners.lib), and the bias
* cell runs at the trim code that the filter's trim search picks there.
.lib corners.lib tt
.include ../../cells/vi_input.spice
.include ../../cells/bias.spice

.options reltol=1e-4

* tone in V peak differential
.param tone=0.2 powerdown=0
.param code={trim_code}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supplies, the cell apart from the bias and the stand-ins
vsupply vdd_cell 0 {vdd}
vbench vdd_bench 0 {vdd}

* bias cell, fed as in the fixture
* The reference is 10 uA from the supply with 0.2 V of compliance, and pd and the
* trim pins come through 1 kohm.
bref vdd_bench iref i=10u*min(1, max(0, (v(vdd_bench)-v(iref))/0.2))
vpd pd_source 0 {powerdown*vdd}
rpd pd_source pd 1k
vtrim0 trim_source0 0 {bit0*vdd}
vtrim1 trim_source1 0 {bit1*vdd}
vtrim2 trim_source2 0 {bit2*vdd}
vtrim3 trim_source3 0 {bit3*vdd}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
xbias vdd_bench 0 iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb bias

* mixer, 1 kohm per pin
vcm cm 0 {vdd/2}
vsig_ip source_ip cm dc 0 ac 0.5 sin(0 {tone/2} 2meg)
vsig_in source_in cm dc 0 ac 0.5 180 sin(0 {-tone/2} 2meg)
vsig_qp source_qp cm dc 0
vsig_qn source_qn cm dc 0
rsource_ip source_ip inp_i 1k
rsource_in source_in inn_i 1k
rsource_qp source_qp inp_q 1k
rsource_qn source_qn inn_q 1k

xdut vdd_cell 0 inp_i inn_i inp_q inn_q g1_ip g1_in g1_qp g1_qn vbp vcasc pd pdb vi_input

* integrator half stand-in
.subckt integrator_half vdd vss g vbp vcasc pd
xsource g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower g vcasc x vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshunt x g vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xoff g pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cint g vss 10p
.ends integrator_half

* first integrator G nodes, each through a sense source
vsense_ip g1_ip hold_ip 0
vsense_in g1_in hold_in 0
vsense_qp g1_qp hold_qp 0
vsense_qn g1_qn hold_qn 0
xhalf_ip vdd_bench 0 hold_ip vbp vcasc pd integrator_half
xhalf_in vdd_bench 0 hold_in vbp vcasc pd integrator_half
xhalf_qp vdd_bench 0 hold_qp vbp vcasc pd integrator_half
xhalf_qn vdd_bench 0 hold_qn vbp vcasc pd integrator_half
xhalf_reference vdd_bench 0 hold_reference vbp vcasc pd integrator_half

* one more sensor for the loop gain, Tian's probe between follower drain and shunt gate
rsource_loop cm in_loop 1k
xloop vdd_bench 0 in_loop follower_loop g_loop vbp vcasc pd pdb image_loop hold_loop vi_sensor
vprobe g_loop follower_loop dc 0 ac 0
iprobe 0 g_loop dc 0 ac 0
xloop_diode image_loop image_loop vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhalf_loop vdd_bench 0 hold_loop vbp vcasc pd integrator_half

.csparam code={code}

.control
set num_threads=1
echo "trim_code = $&code"

* net DC into each G node, from the sense sources and from the stand-in shunt
op
let dc_ip_na = 1e9*i(vsense_ip)
let dc_in_na = 1e9*i(vsense_in)
let dc_qp_na = 1e9*i(vsense_qp)
let dc_qn_na = 1e9*i(vsense_qn)
let shunt_reference = @m.xhalf_reference.xshunt.msky130_fd_pr__nfet_01v8[id]
let shunt_shift_ip_na = 1e9*(@m.xhalf_ip.xshunt.msky130_fd_pr__nfet_01v8[id] - shunt_reference)
let x_ip_v = v(xdut.xsensor_ip.x)
let g1_ip_v = v(g1_ip)
echo "dc_ip_na = $&dc_ip_na"
echo "dc_in_na = $&dc_in_na"
echo "dc_qp_na = $&dc_qp_na"
echo "dc_qn_na = $&dc_qn_na"
echo "shunt_shift_ip_na = $&shunt_shift_ip_na"
echo "x_ip_v = $&x_ip_v"
echo "g1_ip_v = $&g1_ip_v"

* sensor currents and headroom, Vds less Vdsat (magnitudes for the pfets)
let shunt_ua = 0
foreach device 1 2 3 4 5
  let shunt_ua = shunt_ua + 1e6*@m.xdut.xsensor_ip.xshunt_{$device}.msky130_fd_pr__nfet_01v8[id]
end
let source_ua = 1e6*abs(@m.xdut.xsensor_ip.xsource.msky130_fd_pr__pfet_01v8[id])
let shunt_gm_id = @m.xdut.xsensor_ip.xshunt_1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xsensor_ip.xshunt_1.msky130_fd_pr__nfet_01v8[id]
let mirror_gm_id = @m.xdut.xdiode_ip.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xdut.xdiode_ip.msky130_fd_pr__pfet_01v8_lvt[id])
echo "shunt_ua = $&shunt_ua"
echo "source_ua = $&source_ua"
echo "shunt_gm_id = $&shunt_gm_id"
echo "mirror_gm_id = $&mirror_gm_id"
foreach device xshunt_1 xcopy_1 ximage_1 xcascode_1 ximage_cascode_1
  let margin = @m.xdut.xsensor_ip.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsensor_ip.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_{$device}_v = $&margin"
end
foreach device xdiode_ip xmirror_ip
  let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_{$device}_v = $&margin"
end

* common-mode sensitivity, 0.8 to 1.0 V
save i(vsense_ip)
dc vcm 0.8 1.0 0.2
let cm_na = 1e9*(i(vsense_ip)[1] - i(vsense_ip)[0])
echo "cm_na = $&cm_na"

* transconductance, 1 V differential on I
save i(vsense_ip)
ac lin 21 1meg 3meg
let gm = i(vsense_ip)
let gm_us = 1e6*mag(gm[10])
let gm_db = db(gm)
let gm_deg = 180/pi*cph(gm)
let flat_db = vecmax(gm_db) - vecmin(gm_db)
let flat_deg = vecmax(gm_deg) - vecmin(gm_deg)
let phase_2mhz_deg = gm_deg[10]
echo "gm_us = $&gm_us"
echo "flat_db = $&flat_db"
echo "flat_deg = $&flat_deg"
echo "phase_2mhz_deg = $&phase_2mhz_deg"

* sensor loop, voltage injection then current injection
* The second run reads the first from plot ac2, so keep the order of analyses.
alter vsig_ip acmag=0
alter vsig_in acmag=0
alter vprobe acmag=1
save v(g_loop) i(vprobe)
ac dec 20 10k 2g
let loop_v1 = v(g_loop)
let loop_i1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
save v(g_loop) i(vprobe)
ac dec 20 10k 2g
let loop_v2 = v(g_loop)
let loop_i2 = i(vprobe)
let tian = 2*(ac2.loop_i1*loop_v2 - ac2.loop_v1*loop_i2) + ac2.loop_v1 + loop_i2
let loop_gain = -1/(1 - 1/tian)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac loop_unity when loop_db=0
meas ac loop_unity_deg find loop_deg when loop_db=0
meas ac loop_margin_db find loop_db when loop_deg=-180
let loop_dc_db = loop_db[0]
let loop_unity_mhz = loop_unity/1e6
let pm_deg = 180 + loop_unity_deg
let gain_margin_db = -loop_margin_db
echo "loop_dc_db = $&loop_dc_db"
echo "loop_unity_mhz = $&loop_unity_mhz"
echo "pm_deg = $&pm_deg"
echo "gain_margin_db = $&gain_margin_db"

* THD at the tone, over four periods after 2 us of settling
save i(vsense_ip)
tran 0.5n 4u 2u 0.5n
linearize i(vsense_ip)
let wave = i(vsense_ip)[0,3999]
let angle = 2*pi*2e6*time[0,3999]
let h1 = mean(wave*cos(angle))^2 + mean(wave*sin(angle))^2
let h2 = mean(wave*cos(2*angle))^2 + mean(wave*sin(2*angle))^2
let h3 = mean(wave*cos(3*angle))^2 + mean(wave*sin(3*angle))^2
let h4 = mean(wave*cos(4*angle))^2 + mean(wave*sin(4*angle))^2
let h5 = mean(wave*cos(5*angle))^2 + mean(wave*sin(5*angle))^2
let tone_ua = 2e6*sqrt(h1)
let thd_db = 10*log10((h2 + h3 + h4 + h5)/h1)
echo "tone_ua = $&tone_ua"
echo "thd_db = $&thd_db"

* supply, quiescent, from a transient
alterparam tone=0
reset
save i(vsupply)
tran 1n 1u
meas tran supply_a avg i(vsupply) from=0.5u to=1u
let supply_ua = -1e6*supply_a
echo "supply_ua = $&supply_ua"

* power-down, with the bias cell asserted as well and the mixer still at vdd/2
alterparam powerdown=1
reset
save i(vsupply) i(vsig_ip) xdut.xsensor_ip.x
tran 10n 4u
meas tran powerdown_a avg i(vsupply) from=2u to=4u
meas tran pin_off_a avg i(vsig_ip) from=2u to=4u
meas tran x_off_v find v(xdut.xsensor_ip.x) at=4u
let powerdown_ua = -1e6*powerdown_a
let pin_off_na = -1e9*pin_off_a
echo "powerdown_ua = $&powerdown_ua"
echo "pin_off_na = $&pin_off_na"
echo "x_off_v = $&x_off_v"
.endc
.end
