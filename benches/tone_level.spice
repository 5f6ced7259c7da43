* tone level: the differential input amplitude (V peak per channel) of a positive 2 MHz
* tone that swings the most driven integrator half to half its quiescent current

.control
op
ac lin 1 2e6 2e6
let swing = vector(8)
let swing[0] = @m.xdut.xint1.xshunt_ip.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_ip)) / @m.xdut.xint1.xshunt_ip.msky130_fd_pr__nfet_01v8[id]
let swing[1] = @m.xdut.xint1.xshunt_in.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_in)) / @m.xdut.xint1.xshunt_in.msky130_fd_pr__nfet_01v8[id]
let swing[2] = @m.xdut.xint1.xshunt_qp.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_qp)) / @m.xdut.xint1.xshunt_qp.msky130_fd_pr__nfet_01v8[id]
let swing[3] = @m.xdut.xint1.xshunt_qn.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g1_qn)) / @m.xdut.xint1.xshunt_qn.msky130_fd_pr__nfet_01v8[id]
let swing[4] = @m.xdut.xint2.xshunt_ip.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_ip)) / @m.xdut.xint2.xshunt_ip.msky130_fd_pr__nfet_01v8[id]
let swing[5] = @m.xdut.xint2.xshunt_in.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_in)) / @m.xdut.xint2.xshunt_in.msky130_fd_pr__nfet_01v8[id]
let swing[6] = @m.xdut.xint2.xshunt_qp.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_qp)) / @m.xdut.xint2.xshunt_qp.msky130_fd_pr__nfet_01v8[id]
let swing[7] = @m.xdut.xint2.xshunt_qn.msky130_fd_pr__nfet_01v8[gm] * mag(v(xdut.g2_qn)) / @m.xdut.xint2.xshunt_qn.msky130_fd_pr__nfet_01v8[id]
* the fixture's ac sources give 1 V differential per channel
let tone_amplitude = 0.5 / vecmax(swing)
let tone_output = tone_amplitude * mag(v(outp_i) - v(outn_i))
set tone_amplitude = "$&tone_amplitude"
set tone_output = "$&tone_output"
echo "tone_amplitude_v = $tone_amplitude"
.endc
