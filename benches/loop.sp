* loop: FVF loop gains from the driving-point admittance of each loop's G node
* With a test current into G, Y = jwC (1 + T) (Blackman), where C is read at 5 GHz
* where T has died out. For an integrator half the other seven G nodes are held at
* AC ground by 1 F, so that only its own FVF loop closes through G.

.include benches/fixture.spice
.include benches/trim_search.spice

iprobe_sensor_ip 0 xdut.xinput.g_ip dc 0 ac 0
iprobe_sensor_in 0 xdut.xinput.g_in dc 0 ac 0
iprobe_sensor_qp 0 xdut.xinput.g_qp dc 0 ac 0
iprobe_sensor_qn 0 xdut.xinput.g_qn dc 0 ac 0
iprobe_first_ip 0 xdut.g1_ip dc 0 ac 0
iprobe_second_qn 0 xdut.g2_qn dc 0 ac 0
chold_g1_in xdut.g1_in 0 1e-30
chold_g1_qp xdut.g1_qp 0 1e-30
chold_g1_qn xdut.g1_qn 0 1e-30
chold_g1_ip xdut.g1_ip 0 1e-30
chold_g2_ip xdut.g2_ip 0 1e-30
chold_g2_in xdut.g2_in 0 1e-30
chold_g2_qp xdut.g2_qp 0 1e-30
chold_g2_qn xdut.g2_qn 0 1e-30

.control
set wr_singlescale
set wr_vecnames
alter vsource_ip acmag = 0
alter vsource_in acmag = 0
alter vsource_qp acmag = 0
alter vsource_qn acmag = 0

foreach half ip in qp qn
  alter iprobe_sensor_{$half} acmag = 1
  ac dec 20 1e4 5e9
  let z = v(xdut.xinput.g_{$half})
  wrdata loop_sensor_{$half}.txt z
  alter iprobe_sensor_{$half} acmag = 0
end

alter chold_g1_in = 1
alter chold_g1_qp = 1
alter chold_g1_qn = 1
alter chold_g2_ip = 1
alter chold_g2_in = 1
alter chold_g2_qp = 1
alter chold_g2_qn = 1
alter iprobe_first_ip acmag = 1
ac dec 20 1e4 5e9
let z = v(xdut.g1_ip)
wrdata loop_first_ip.txt z
alter iprobe_first_ip acmag = 0

alter chold_g1_ip = 1
alter chold_g2_qn = 1e-30
alter iprobe_second_qn acmag = 1
ac dec 20 1e4 5e9
let z = v(xdut.g2_qn)
wrdata loop_second_qn.txt z
.endc

.end
