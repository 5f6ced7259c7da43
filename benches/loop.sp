* loop: FVF loop gains from the driving-point admittance of every G node, and common-mode decay
* With a test current into G, Y = jwC (1 + T) (Blackman), and C is read at the top of
* the sweep, where loop.return_ratio checks that T has died out. For an integrator half
* the other seven G nodes are held at AC ground by 1 F, so that only its own FVF loop
* closes through G.
* A sensor's G node is never capacitive to 1 %: its lead capacitor reaches the 1 kohm
* source through the pin and leaves 2 to 6 % of loss from 1 to 30 GHz, and more above.
* There we also inject into X, and the post takes the shunt's gm out of the two-port
* between G and X.

.include benches/fixture.spice
.include benches/trim_search.spice

* AC probes
iprobe_sensor_ip 0 xdut.xinput.g_ip dc 0 ac 0
iprobe_sensor_in 0 xdut.xinput.g_in dc 0 ac 0
iprobe_sensor_qp 0 xdut.xinput.g_qp dc 0 ac 0
iprobe_sensor_qn 0 xdut.xinput.g_qn dc 0 ac 0
iprobe_g1_ip 0 xdut.g1_ip dc 0 ac 0
iprobe_g1_in 0 xdut.g1_in dc 0 ac 0
iprobe_g1_qp 0 xdut.g1_qp dc 0 ac 0
iprobe_g1_qn 0 xdut.g1_qn dc 0 ac 0
iprobe_g2_ip 0 xdut.g2_ip dc 0 ac 0
iprobe_g2_in 0 xdut.g2_in dc 0 ac 0
iprobe_g2_qp 0 xdut.g2_qp dc 0 ac 0
iprobe_g2_qn 0 xdut.g2_qn dc 0 ac 0
iprobe_replica 0 xdut.xbias.g_rep dc 0 ac 0
iprobe_sensor_x_ip 0 xdut.xinput.xsensor_ip.x dc 0 ac 0
iprobe_sensor_x_in 0 xdut.xinput.xsensor_in.x dc 0 ac 0
iprobe_sensor_x_qp 0 xdut.xinput.xsensor_qp.x dc 0 ac 0
iprobe_sensor_x_qn 0 xdut.xinput.xsensor_qn.x dc 0 ac 0

* AC holds, 1 F while another half is probed
chold_g1_ip xdut.g1_ip 0 1e-30
chold_g1_in xdut.g1_in 0 1e-30
chold_g1_qp xdut.g1_qp 0 1e-30
chold_g1_qn xdut.g1_qn 0 1e-30
chold_g2_ip xdut.g2_ip 0 1e-30
chold_g2_in xdut.g2_in 0 1e-30
chold_g2_qp xdut.g2_qp 0 1e-30
chold_g2_qn xdut.g2_qn 0 1e-30

* wake replica held in its boost state
* The replica's FVF only runs while the boost is on, and no DC point of the bare
* circuit has the boost on: the comparator trips once the shunt passes 0.71 I0. We
* freeze the boost at its end instead. A kit NMOS holds the latch's done node low,
* so boost_on stays high whatever the comparator says, and a kit NMOS mirror takes
* out of g_rep the current that would charge its capacitor, so that the shunt carries
* what the replica's own PMOS unit gives. Both are off (gate at 0 V) for the other
* loops and the trim search.
vboost_hold boost_hold_source 0 0
rboost_hold boost_hold_source boost_hold 1k
xboost_hold xdut.xbias.done boost_hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink_supply sink_supply 0 1.8
isink_set sink_supply sink_gate dc 0
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_mirror xdut.xbias.g_rep sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode steps
* One small PMOS source on vbp into each G node of a pair, switched in at 0.5 us by a
* PMOS in series driven from a 1 kohm bench driver. W = 1, L = 4 gives near a fifth of
* I0 (a 13 mV step of G at tt), small enough that the common mode stays linear. The sixteen bench devices add
* about 2 fF to each G node's 10.7 pF and four unit gates to vbp.
vstep_int1_i step_source_int1_i 0 dc 1.8 pulse(1.8 1.8 0.5u 1n 1n 1 2)
vstep_int1_q step_source_int1_q 0 dc 1.8 pulse(1.8 1.8 0.5u 1n 1n 1 2)
vstep_int2_i step_source_int2_i 0 dc 1.8 pulse(1.8 1.8 0.5u 1n 1n 1 2)
vstep_int2_q step_source_int2_q 0 dc 1.8 pulse(1.8 1.8 0.5u 1n 1n 1 2)
rstep_int1_i step_source_int1_i step_int1_i 1k
rstep_int1_q step_source_int1_q step_int1_q 1k
rstep_int2_i step_source_int2_i step_int2_i 1k
rstep_int2_q step_source_int2_q step_int2_q 1k
xstep_source_g1_ip step_g1_ip xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g1_ip xdut.g1_ip step_int1_i step_g1_ip vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g1_in step_g1_in xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g1_in xdut.g1_in step_int1_i step_g1_in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g1_qp step_g1_qp xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g1_qp xdut.g1_qp step_int1_q step_g1_qp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g1_qn step_g1_qn xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g1_qn xdut.g1_qn step_int1_q step_g1_qn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g2_ip step_g2_ip xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g2_ip xdut.g2_ip step_int2_i step_g2_ip vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g2_in step_g2_in xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g2_in xdut.g2_in step_int2_i step_g2_in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g2_qp step_g2_qp xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g2_qp xdut.g2_qp step_int2_q step_g2_qp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_source_g2_qn step_g2_qn xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_switch_g2_qn xdut.g2_qn step_int2_q step_g2_qn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
alter vsource_ip acmag = 0
alter vsource_in acmag = 0
alter vsource_qp acmag = 0
alter vsource_qn acmag = 0
alter vsink_supply dc = $&supply
alter vstep_int1_i dc = $&supply
alter vstep_int1_q dc = $&supply
alter vstep_int2_i dc = $&supply
alter vstep_int2_q dc = $&supply

* sensor loops, the shunt's gm and both injections
op
foreach half ip in qp qn
  let gm = 0
  foreach device 1 2 3 4 5
    let gm = gm + @m.xdut.xinput.xsensor_{$half}.xshunt_{$device}.msky130_fd_pr__nfet_01v8[gm]
  end
  wrdata sensor_gm_{$half}.txt gm
end
foreach half ip in qp qn
  alter iprobe_sensor_{$half} acmag = 1
  ac dec 20 1e4 1e10
  let z = v(xdut.xinput.g_{$half})
  let zx = v(xdut.xinput.xsensor_{$half}.x)
  wrdata loop_sensor_{$half}.txt z zx
  alter iprobe_sensor_{$half} acmag = 0
  alter iprobe_sensor_x_{$half} acmag = 1
  ac dec 20 1e4 1e10
  let zg = v(xdut.xinput.g_{$half})
  let zx = v(xdut.xinput.xsensor_{$half}.x)
  wrdata loop_sensor_x_{$half}.txt zg zx
  alter iprobe_sensor_x_{$half} acmag = 0
end

* integrator halves
foreach node g1_ip g1_in g1_qp g1_qn g2_ip g2_in g2_qp g2_qn
  foreach other g1_ip g1_in g1_qp g1_qn g2_ip g2_in g2_qp g2_qn
    alter chold_{$other} = 1
  end
  alter chold_{$node} = 1e-30
  alter iprobe_{$node} acmag = 1
  ac dec 20 1e4 1e10
  let z = v(xdut.{$node})
  wrdata loop_{$node}.txt z
  alter iprobe_{$node} acmag = 0
end
foreach other g1_ip g1_in g1_qp g1_qn g2_ip g2_in g2_qp g2_qn
  alter chold_{$other} = 1e-30
end

* common-mode steps, one pair at a time
foreach pair int1_i int1_q int2_i int2_q
  alter @vstep_{$pair}[pulse] = [ $&supply 0 0.5u 1n 1n 1 2 ]
  tran 2n 5u 0 2n
  let g1_ip = v(xdut.g1_ip)
  let g1_in = v(xdut.g1_in)
  let g1_qp = v(xdut.g1_qp)
  let g1_qn = v(xdut.g1_qn)
  let g2_ip = v(xdut.g2_ip)
  let g2_in = v(xdut.g2_in)
  let g2_qp = v(xdut.g2_qp)
  let g2_qn = v(xdut.g2_qn)
  wrdata cm_{$pair}.txt g1_ip g1_in g1_qp g1_qn g2_ip g2_in g2_qp g2_qn
  alter @vstep_{$pair}[pulse] = [ $&supply $&supply 0.5u 1n 1n 1 2 ]
end

* replica, frozen at the end of its boost with the shunt at I0
alter vboost_hold dc = $&supply
set sink = 15u
* the sources hardly move with g_rep, so a few corrections settle the sink
repeat 4
  alter isink_set dc = $sink
  op
  let unit = abs(@m.xdut.xbias.xrep_source.msky130_fd_pr__pfet_01v8[id])
  let shunt = @m.xdut.xbias.xrep_shunt.msky130_fd_pr__nfet_01v8[id]
  let sink = $sink + shunt - unit
  set sink = "$&sink"
end
alter isink_set dc = $sink
op
let unit_current = abs(@m.xdut.xbias.xrep_source.msky130_fd_pr__pfet_01v8[id])
let shunt_current = @m.xdut.xbias.xrep_shunt.msky130_fd_pr__nfet_01v8[id]
let boost_level = v(xdut.xbias.boost_on)
let supply_level = v(vdd)
wrdata replica_bias.txt unit_current shunt_current boost_level supply_level
alter iprobe_replica acmag = 1
ac dec 20 1e4 1e10
let z = v(xdut.xbias.g_rep)
wrdata loop_replica.txt z
.endc

.end
