output_stage block testbench
* Run from the project's root with ngspice -b benches/block/output_stage_tb.sp. The
* corner is the section named on the .lib line (tt, ss_cold or ff_hot in corners.lib),
* and the bias cell runs at the trim code that the filter's trim search picks there.
.lib corners.lib tt
.include ../../cells/output_stage.spice
.include ../../cells/bias.spice

.param code={trim_code}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.csparam vdd={vdd}
.csparam code={code}

* supplies, the cell apart from the bias and the stand-ins
vsupply vdd 0 {vdd}
vstandin vdd_standin 0 {vdd}

* bias cell, fed as in the fixture
* The reference is 10 uA from the supply with 0.2 V of compliance, and pd and the
* trim pins come through 1 kohm. pd is asserted only in the supply run.
bref vdd_standin iref i=10u*min(1, max(0, (v(vdd_standin)-v(iref))/0.2))
vpd pd_source 0 pwl(0 0 1 0 1.01 {vdd})
rpd pd_source pd 1k
vtrim0 trim_source0 0 {bit0*vdd}
vtrim1 trim_source1 0 {bit1*vdd}
vtrim2 trim_source2 0 {bit2*vdd}
vtrim3 trim_source3 0 {bit3*vdd}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
xbias vdd_standin 0 iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb bias

* integrator half stand-in, shunt current I0 + x sensed by vsense
.subckt standin_half vdd g x vbp vcasc pd
xsource g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower g vcasc x 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshunt shunt g 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
vsense x shunt 0
cg g 0 10p
xclamp g pd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends standin_half

xhalf_ip vdd_standin g2_ip x_ip vbp vcasc pd standin_half
xhalf_in vdd_standin g2_in x_in vbp vcasc pd standin_half
xhalf_qp vdd_standin g2_qp x_qp vbp vcasc pd standin_half
xhalf_qn vdd_standin g2_qn x_qn vbp vcasc pd standin_half

* signal currents into G
* Q starts a quarter period late rather than with a phase, because a source that
* steps at t = 0 drives its G node to vss and the half stays cut off for microseconds.
isignal_ip vdd_standin g2_ip dc 0 ac 1 0 sin(0 0 2meg 0 0 0)
isignal_in vdd_standin g2_in dc 0 ac 1 180 sin(0 0 2meg 0 0 180)
isignal_qp vdd_standin g2_qp dc 0 ac 1 -90 sin(0 0 2meg 125n 0 0)
isignal_qn vdd_standin g2_qn dc 0 ac 1 90 sin(0 0 2meg 125n 0 180)

* cell and pin loads
xstage vdd 0 g2_ip g2_in g2_qp g2_qn outp_i outn_i outp_q outn_q vbp vcasc pd pdb output_stage
cpin_outp_i outp_i 0 1p
rpin_outp_i outp_i 0 100k
cpin_outn_i outn_i 0 1p
rpin_outn_i outn_i 0 100k
cpin_outp_q outp_q 0 1p
rpin_outp_q outp_q 0 100k
cpin_outn_q outn_q 0 1p
rpin_outn_q outn_q 0 100k

.control
set num_threads=1

* quiescent levels
op
let unit_current = i(v.xhalf_ip.vsense)
set unit_current = "$&unit_current"
let unit_current_ua = 1e6*unit_current
echo "trim_code = $&code"
echo "unit_current_ua = $&unit_current_ua"
let out_dc_p_i = v(outp_i)
let out_dc_n_i = v(outn_i)
let out_dc_p_q = v(outp_q)
let out_dc_n_q = v(outn_q)
let x_dc = v(x_ip)
print out_dc_p_i out_dc_n_i out_dc_p_q out_dc_n_q x_dc

* small signal, output over shunt current, both differential
ac dec 40 10k 200meg
let h_i = (v(outp_i) - v(outn_i)) / (i(v.xhalf_ip.vsense) - i(v.xhalf_in.vsense))
let h_q = (v(outp_q) - v(outn_q)) / (i(v.xhalf_qp.vsense) - i(v.xhalf_qn.vsense))
let mag_i = mag(h_i)
let mag_q = mag(h_q)
let db_i = db(h_i)
let db_q = db(h_q)
let phase_i = 180/pi*ph(h_i)
let phase_q = 180/pi*ph(h_q)
let corner_i = db_i[0] - 3
let corner_q = db_q[0] - 3
let shunt_ratio = mag(i(v.xhalf_ip.vsense))
meas ac gain_i find mag_i at=2meg
meas ac gain_q find mag_q at=2meg
meas ac phase_deg_i find phase_i at=2meg
meas ac phase_deg_q find phase_q at=2meg
meas ac pole_i when db_i=corner_i fall=1
meas ac pole_q when db_q=corner_q fall=1
meas ac edge_low_i find db_i at=1.5meg
meas ac edge_high_i find db_i at=2.5meg
meas ac edge_low_q find db_q at=1.5meg
meas ac edge_high_q find db_q at=2.5meg
meas ac shunt_at_tone find shunt_ratio at=2meg
let tilt_i = edge_low_i - edge_high_i
let tilt_q = edge_low_q - edge_high_q
let amplitude_at_i0 = gain_i*$unit_current
print gain_i gain_q phase_deg_i phase_deg_q amplitude_at_i0 pole_i pole_q tilt_i tilt_q

* transfer at the tone and its harmonics, kept for the distortion split
let real_i = real(h_i)
let imag_i = imag(h_i)
set transfer_real = ( )
set transfer_imag = ( )
foreach k 1 2 3 4 5 6 7
  let harmonic_frequency = $k*2e6
  meas ac value_real find real_i at=$&harmonic_frequency
  meas ac value_imag find imag_i at=$&harmonic_frequency
  set transfer_real = ( $transfer_real "$&value_real" )
  set transfer_imag = ( $transfer_imag "$&value_imag" )
end

* large tone, x = 0.5 I0 peak in every half
let amplitude = 0.5*$unit_current/shunt_at_tone
set amplitude = "$&amplitude"
alter @isignal_ip[sin] = [ 0 $amplitude 2e6 0 0 0 ]
alter @isignal_in[sin] = [ 0 $amplitude 2e6 0 0 180 ]
alter @isignal_qp[sin] = [ 0 $amplitude 2e6 125e-9 0 0 ]
alter @isignal_qn[sin] = [ 0 $amplitude 2e6 125e-9 0 180 ]
save i(v.xhalf_ip.vsense) i(v.xhalf_in.vsense)
tran 1n 6u 4u 1n
linearize i(v.xhalf_ip.vsense) i(v.xhalf_in.vsense)
let window = time lt 5.9995e-6
let shunt_difference = i(v.xhalf_ip.vsense) - i(v.xhalf_in.vsense)
let sine = sin(2*pi*2e6*time)
let cosine = cos(2*pi*2e6*time)
let a = 2*mean(shunt_difference*sine*window)/mean(window)
let b = 2*mean(shunt_difference*cosine*window)/mean(window)
let amplitude = $amplitude*$unit_current/sqrt(a^2 + b^2)
set amplitude = "$&amplitude"

* rerun at the corrected level
alter @isignal_ip[sin] = [ 0 $amplitude 2e6 0 0 0 ]
alter @isignal_in[sin] = [ 0 $amplitude 2e6 0 0 180 ]
alter @isignal_qp[sin] = [ 0 $amplitude 2e6 125e-9 0 0 ]
alter @isignal_qn[sin] = [ 0 $amplitude 2e6 125e-9 0 180 ]
save v(outp_i) v(outn_i) i(v.xhalf_ip.vsense) i(v.xhalf_in.vsense)
foreach half ip in qp qn
  foreach device xcopy xcascode
    save @m.xstage.{$device}_{$half}_1.msky130_fd_pr__nfet_01v8[vds] @m.xstage.{$device}_{$half}_1.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device xdiode xsource
    save @m.xstage.{$device}_{$half}_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xstage.{$device}_{$half}_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
end
tran 1n 6u 4u 1n

* least Vds - Vdsat over the tone (kit reports both as magnitudes for pfet)
let least_margin = 10
set least_device = none
foreach half ip in qp qn
  foreach device xcopy xcascode
    let margin = vecmin(@m.xstage.{$device}_{$half}_1.msky130_fd_pr__nfet_01v8[vds] - @m.xstage.{$device}_{$half}_1.msky130_fd_pr__nfet_01v8[vdsat])
    if margin lt least_margin
      let least_margin = margin
      set least_device = {$device}_{$half}
    end
  end
  foreach device xdiode xsource
    let margin = vecmin(@m.xstage.{$device}_{$half}_1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xstage.{$device}_{$half}_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin lt least_margin
      let least_margin = margin
      set least_device = {$device}_{$half}
    end
  end
end
print least_margin
echo least_margin_device = $least_device

* harmonics of the I output and of its shunt currents
* The stand-in shunt currents carry their own distortion, so the stage's share is
* the output left over after the linear transfer of the shunt harmonics is removed.
linearize v(outp_i) v(outn_i) i(v.xhalf_ip.vsense) i(v.xhalf_in.vsense)
let window = time lt 5.9995e-6
let output_difference = v(outp_i) - v(outn_i)
let shunt_difference = i(v.xhalf_ip.vsense) - i(v.xhalf_in.vsense)
let harmonics_output = 0
let harmonics_shunt = 0
let harmonics_stage = 0
foreach k 1 2 3 4 5 6 7
  let sine = sin($k*2*pi*2e6*time)
  let cosine = cos($k*2*pi*2e6*time)
  let output_real = 2*mean(output_difference*cosine*window)/mean(window)
  let output_imag = 0 - 2*mean(output_difference*sine*window)/mean(window)
  let shunt_real = 2*mean(shunt_difference*cosine*window)/mean(window)
  let shunt_imag = 0 - 2*mean(shunt_difference*sine*window)/mean(window)
  let residual_real = output_real - (($transfer_real[$k])*shunt_real - ($transfer_imag[$k])*shunt_imag)
  let residual_imag = output_imag - (($transfer_real[$k])*shunt_imag + ($transfer_imag[$k])*shunt_real)
  if $k = 1
    let fundamental_output = sqrt(output_real^2 + output_imag^2)
    let fundamental_shunt = sqrt(shunt_real^2 + shunt_imag^2)
  else
    let harmonics_output = harmonics_output + output_real^2 + output_imag^2
    let harmonics_shunt = harmonics_shunt + shunt_real^2 + shunt_imag^2
    let harmonics_stage = harmonics_stage + residual_real^2 + residual_imag^2
  end
end
let x_peak = fundamental_shunt/2
let output_peak = fundamental_output
let thd_2mhz_db = 10*log10(harmonics_output) - 20*log10(fundamental_output)
let thd_shunt_2mhz_db = 10*log10(harmonics_shunt) - 20*log10(fundamental_shunt)
let thd_stage_2mhz_db = 10*log10(harmonics_stage) - 20*log10(fundamental_output)
print x_peak output_peak thd_2mhz_db thd_shunt_2mhz_db thd_stage_2mhz_db

* same swing at 1 kHz, where the shunt current follows the source without distortion
let amplitude = 0.5*$unit_current
set amplitude = "$&amplitude"
alter @isignal_ip[sin] = [ 0 $amplitude 1e3 0 0 0 ]
alter @isignal_in[sin] = [ 0 $amplitude 1e3 0 0 180 ]
alter @isignal_qp[sin] = [ 0 0 2e6 125e-9 0 0 ]
alter @isignal_qn[sin] = [ 0 0 2e6 125e-9 0 180 ]
save v(outp_i) v(outn_i) i(v.xhalf_ip.vsense) i(v.xhalf_in.vsense)
tran 100n 3m 1m 200n
linearize v(outp_i) v(outn_i) i(v.xhalf_ip.vsense) i(v.xhalf_in.vsense)
let window = time lt 2.9999e-3
let output_difference = v(outp_i) - v(outn_i)
let shunt_difference = i(v.xhalf_ip.vsense) - i(v.xhalf_in.vsense)
let harmonics_output = 0
let harmonics_shunt = 0
foreach k 1 2 3 4 5 6 7
  let sine = sin($k*2*pi*1e3*time)
  let cosine = cos($k*2*pi*1e3*time)
  let output_real = 2*mean(output_difference*cosine*window)/mean(window)
  let output_imag = 2*mean(output_difference*sine*window)/mean(window)
  let shunt_real = 2*mean(shunt_difference*cosine*window)/mean(window)
  let shunt_imag = 2*mean(shunt_difference*sine*window)/mean(window)
  if $k = 1
    let fundamental_output = sqrt(output_real^2 + output_imag^2)
    let fundamental_shunt = sqrt(shunt_real^2 + shunt_imag^2)
  else
    let harmonics_output = harmonics_output + output_real^2 + output_imag^2
    let harmonics_shunt = harmonics_shunt + shunt_real^2 + shunt_imag^2
  end
end
let x_peak_slow = fundamental_shunt/2
let thd_db = 10*log10(harmonics_output) - 20*log10(fundamental_output)
let thd_shunt_db = 10*log10(harmonics_shunt) - 20*log10(fundamental_shunt)
print x_peak_slow thd_db thd_shunt_db

* supply, then power-down asserted at 10 us
alter @isignal_ip[sin] = [ 0 0 2e6 0 0 0 ]
alter @isignal_in[sin] = [ 0 0 2e6 0 0 180 ]
alter @vpd[pwl] = [ 0 0 10e-6 0 10.01e-6 $&vdd ]
save i(vsupply)
tran 10n 16u
meas tran supply_average avg i(vsupply) from=8u to=10u
meas tran powerdown_average avg i(vsupply) from=15u to=16u
let supply_ua = -1e6*supply_average
let powerdown_ua = -1e6*powerdown_average
print supply_ua powerdown_ua
.endc
.end
