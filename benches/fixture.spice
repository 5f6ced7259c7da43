* fixture shared by the filter benches: supplies, mixer, pins and loads around dhavala_iq

.include cells/dhavala_iq.spice
.param input_cm = {vdd/2}

* supply, flat unless a bench alters its ramp
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* reference current from vdd, as a PMOS mirror in the radio's bias block gives it
* It falls linearly to zero over the last 0.2 V of compliance, so it ramps with vdd, and
* an open pin in power-down rises to vdd and draws nothing.
.param iref_ua = 10
.param iref_compliance = 0.2
bref vdd ref_meter i = {iref_ua * 1e-6} * min(1, max(0, (v(vdd) - v(ref_meter)) / {iref_compliance}))
vref_meter ref_meter iref 0

* power-down through a 1 kohm driver with 1 ns edges; low unless a bench alters the pulse
vpd pd_source 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
rpd pd_source pd 1k

* static trim code, set by the search, through 1 kohm drivers
vtrim0 trim_source0 0 0
vtrim1 trim_source1 0 0
vtrim2 trim_source2 0 0
vtrim3 trim_source3 0 0
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k

* mixer through 1 kohm: ac 1 V differential per channel, Q lags I for a positive tone
vcm cm 0 {input_cm}
vsource_ip source_ip cm dc 0 ac 0.5 0 sin(0 0 2e6 0 0 0)
vsource_in source_in cm dc 0 ac 0.5 180 sin(0 0 2e6 0 0 180)
vsource_qp source_qp cm dc 0 ac 0.5 -90 sin(0 0 2e6 0 0 -90)
vsource_qn source_qn cm dc 0 ac 0.5 90 sin(0 0 2e6 0 0 90)
rsource_ip source_ip inp_i 1k
rsource_in source_in inn_i 1k
rsource_qp source_qp inp_q 1k
rsource_qn source_qn inn_q 1k

xdut vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q pd trim0 trim1 trim2 trim3 iref dhavala_iq

* pin loads, 1 pF and 100 kohm each
cload_pi outp_i 0 1p
rload_pi outp_i 0 100k
cload_ni outn_i 0 1p
rload_ni outn_i 0 100k
cload_pq outp_q 0 1p
rload_pq outp_q 0 100k
cload_nq outn_q 0 1p
rload_nq outn_q 0 100k
