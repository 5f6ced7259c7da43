* tone level: the differential input amplitude (V peak per channel) of a positive 2 MHz
* tone that swings the most driven integrator half to half its quiescent current

* Shunt probes. Each is a kit nfet of the shunt's geometry, gate and drain driven by
* unity-gain copies of its half's G and X nodes, so that it sits at the shunt's own
* operating point and loads nothing. Its gm/Id stands in for the shunt's, because the
* extracted integrator's devices are renumbered and cannot be read by name.
ecopy_g1_ip probe_g1_ip 0 xdut.g1_ip 0 1
ecopy_x1_ip probe_x1_ip 0 xdut.xint1.x_ip 0 1
xprobe_g1_ip probe_x1_ip probe_g1_ip 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g1_in probe_g1_in 0 xdut.g1_in 0 1
ecopy_x1_in probe_x1_in 0 xdut.xint1.x_in 0 1
xprobe_g1_in probe_x1_in probe_g1_in 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g1_qp probe_g1_qp 0 xdut.g1_qp 0 1
ecopy_x1_qp probe_x1_qp 0 xdut.xint1.x_qp 0 1
xprobe_g1_qp probe_x1_qp probe_g1_qp 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g1_qn probe_g1_qn 0 xdut.g1_qn 0 1
ecopy_x1_qn probe_x1_qn 0 xdut.xint1.x_qn 0 1
xprobe_g1_qn probe_x1_qn probe_g1_qn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g2_ip probe_g2_ip 0 xdut.g2_ip 0 1
ecopy_x2_ip probe_x2_ip 0 xdut.xint2.x_ip 0 1
xprobe_g2_ip probe_x2_ip probe_g2_ip 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g2_in probe_g2_in 0 xdut.g2_in 0 1
ecopy_x2_in probe_x2_in 0 xdut.xint2.x_in 0 1
xprobe_g2_in probe_x2_in probe_g2_in 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g2_qp probe_g2_qp 0 xdut.g2_qp 0 1
ecopy_x2_qp probe_x2_qp 0 xdut.xint2.x_qp 0 1
xprobe_g2_qp probe_x2_qp probe_g2_qp 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
ecopy_g2_qn probe_g2_qn 0 xdut.g2_qn 0 1
ecopy_x2_qn probe_x2_qn 0 xdut.xint2.x_qn 0 1
xprobe_g2_qn probe_x2_qn probe_g2_qn 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58

.control
op
ac lin 1 2e6 2e6
let swing = vector(8)
let swing[0] = @m.xprobe_g1_ip.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_ip)) / @m.xprobe_g1_ip.msky130_fd_pr__nfet_01v8[id]
let swing[1] = @m.xprobe_g1_in.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_in)) / @m.xprobe_g1_in.msky130_fd_pr__nfet_01v8[id]
let swing[2] = @m.xprobe_g1_qp.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_qp)) / @m.xprobe_g1_qp.msky130_fd_pr__nfet_01v8[id]
let swing[3] = @m.xprobe_g1_qn.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_qn)) / @m.xprobe_g1_qn.msky130_fd_pr__nfet_01v8[id]
let swing[4] = @m.xprobe_g2_ip.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_ip)) / @m.xprobe_g2_ip.msky130_fd_pr__nfet_01v8[id]
let swing[5] = @m.xprobe_g2_in.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_in)) / @m.xprobe_g2_in.msky130_fd_pr__nfet_01v8[id]
let swing[6] = @m.xprobe_g2_qp.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_qp)) / @m.xprobe_g2_qp.msky130_fd_pr__nfet_01v8[id]
let swing[7] = @m.xprobe_g2_qn.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_qn)) / @m.xprobe_g2_qn.msky130_fd_pr__nfet_01v8[id]
* the fixture's ac sources give 1 V differential per channel
let tone_amplitude = 0.5 / vecmax(swing)
let tone_output = tone_amplitude * mag(v(outp_i) - v(outn_i))
let tone_output_q = tone_amplitude * mag(v(outp_q) - v(outn_q))
set tone_amplitude = "$&tone_amplitude"
set tone_output = "$&tone_output"
set tone_output_q = "$&tone_output_q"
echo "tone_amplitude_v = $tone_amplitude"
.endc
