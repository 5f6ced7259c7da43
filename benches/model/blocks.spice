* model block runs: each block in its place in the filter, biased by the bias cell

.param input_cm = {vdd/2}
vsupply vdd 0 dc {vdd}

* bench reference and power-down driver, as in the filter fixture
vref_supply ref_supply 0 1.8
bref ref_supply ref_meter i = 10u * min(1, max(0, (v(ref_supply) - v(ref_meter)) / 0.1))
vref_meter ref_meter iref 0
vpd pd_source 0 0
rpd pd_source pd 1k
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
xbias vdd 0 iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb bias
vcm cm 0 {input_cm}

* first integrator's place: test currents into G, the input converter on G with
* its pins at the common mode, leapfrog outputs into sources at the second G level
iin_a_ip 0 a_ip dc 0 ac 0 0
iin_a_in 0 a_in dc 0 ac 0 180
iin_a_qp 0 a_qp dc 0 ac 0 0
iin_a_qn 0 a_qn dc 0 ac 0 180
rquiet_ip cm a_inp_i 1k
rquiet_in cm a_inn_i 1k
rquiet_qp cm a_inp_q 1k
rquiet_qn cm a_inn_q 1k
xinput_a vdd 0 a_inp_i a_inn_i a_inp_q a_inn_q a_ip a_in a_qp a_qn vbp vcasc pd pdb vi_input
xa vdd 0 a_ip a_in a_qp a_qn lfa_ip lfa_in lfa_qp lfa_qn vbp vbst vcasc pd pdb iq_integrator
vlfa_ip lfa_ip 0 0.7
vlfa_in lfa_in 0 0.7
vlfa_qp lfa_qp 0 0.7
vlfa_qn lfa_qn 0 0.7

* second integrator's place: the output stage and the pin loads on G
iin_b_ip 0 b_ip dc 0 ac 0 0
iin_b_in 0 b_in dc 0 ac 0 180
iin_b_qp 0 b_qp dc 0 ac 0 0
iin_b_qn 0 b_qn dc 0 ac 0 180
xb vdd 0 b_ip b_in b_qp b_qn lfb_ip lfb_in lfb_qp lfb_qn vbp vbst vcasc pd pdb iq_integrator
vlfb_ip lfb_ip 0 0.7
vlfb_in lfb_in 0 0.7
vlfb_qp lfb_qp 0 0.7
vlfb_qn lfb_qn 0 0.7
xoutput_b vdd 0 b_ip b_in b_qp b_qn bout_pi bout_ni bout_pq bout_nq vbp vcasc pd pdb output_stage
cbload_pi bout_pi 0 1p
rbload_pi bout_pi 0 100k
cbload_ni bout_ni 0 1p
rbload_ni bout_ni 0 100k
cbload_pq bout_pq 0 1p
rbload_pq bout_pq 0 100k
cbload_nq bout_nq 0 1p
rbload_nq bout_nq 0 100k

* input converter: mixer through 1 kohm, outputs into sources at the first G level
vmix_ip mix_ip cm dc 0 ac 0 0
vmix_in mix_in cm dc 0 ac 0 180
vmix_qp mix_qp cm dc 0 ac 0 0
vmix_qn mix_qn cm dc 0 ac 0 180
rmix_ip mix_ip m_inp_i 1k
rmix_in mix_in m_inn_i 1k
rmix_qp mix_qp m_inp_q 1k
rmix_qn mix_qn m_inn_q 1k
xinput_m vdd 0 m_inp_i m_inn_i m_inp_q m_inn_q m_ip m_in m_qp m_qn vbp vcasc pd pdb vi_input
vm_ip m_ip 0 0.7
vm_in m_in 0 0.7
vm_qp m_qp 0 0.7
vm_qn m_qn 0 0.7

* output stage: G driven from sources at the second G level, pin loads as in the fixture
vo_ip o_ip 0 dc 0.7 ac 0 0
vo_in o_in 0 dc 0.7 ac 0 180
vo_qp o_qp 0 dc 0.7 ac 0 0
vo_qn o_qn 0 dc 0.7 ac 0 180
xoutput_o vdd 0 o_ip o_in o_qp o_qn oout_pi oout_ni oout_pq oout_nq vbp vcasc pd pdb output_stage
coload_pi oout_pi 0 1p
roload_pi oout_pi 0 100k
coload_ni oout_ni 0 1p
roload_ni oout_ni 0 100k
coload_pq oout_pq 0 1p
roload_pq oout_pq 0 100k
coload_nq oout_nq 0 1p
roload_nq oout_nq 0 100k

* current outputs as voltages, for .noise
bya_i ya_i 0 v = i(vlfa_ip) - i(vlfa_in)
bya_q ya_q 0 v = i(vlfa_qp) - i(vlfa_qn)
byb_i yb_i 0 v = i(vlfb_ip) - i(vlfb_in)
byb_q yb_q 0 v = i(vlfb_qp) - i(vlfb_qn)
bum_i um_i 0 v = i(vm_ip) - i(vm_in)
bum_q um_q 0 v = i(vm_qp) - i(vm_qn)

* shunt probes: a kit nfet of the shunt's geometry at each half's G and X levels,
* read for gm and Id because the extracted devices are renumbered
ecopy_g_a_ip probe_g_a_ip 0 a_ip 0 1
ecopy_x_a_ip probe_x_a_ip 0 xa.x_ip 0 1
xprobe_a_ip probe_x_a_ip probe_g_a_ip 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_a_in probe_g_a_in 0 a_in 0 1
ecopy_x_a_in probe_x_a_in 0 xa.x_in 0 1
xprobe_a_in probe_x_a_in probe_g_a_in 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_a_qp probe_g_a_qp 0 a_qp 0 1
ecopy_x_a_qp probe_x_a_qp 0 xa.x_qp 0 1
xprobe_a_qp probe_x_a_qp probe_g_a_qp 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_a_qn probe_g_a_qn 0 a_qn 0 1
ecopy_x_a_qn probe_x_a_qn 0 xa.x_qn 0 1
xprobe_a_qn probe_x_a_qn probe_g_a_qn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_b_ip probe_g_b_ip 0 b_ip 0 1
ecopy_x_b_ip probe_x_b_ip 0 xb.x_ip 0 1
xprobe_b_ip probe_x_b_ip probe_g_b_ip 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_b_in probe_g_b_in 0 b_in 0 1
ecopy_x_b_in probe_x_b_in 0 xb.x_in 0 1
xprobe_b_in probe_x_b_in probe_g_b_in 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_b_qp probe_g_b_qp 0 b_qp 0 1
ecopy_x_b_qp probe_x_b_qp 0 xb.x_qp 0 1
xprobe_b_qp probe_x_b_qp probe_g_b_qp 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g_b_qn probe_g_b_qn 0 b_qn 0 1
ecopy_x_b_qn probe_x_b_qn 0 xb.x_qn 0 1
xprobe_b_qn probe_x_b_qn probe_g_b_qn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
