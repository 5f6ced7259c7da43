* startup: currents that the bias lines set after vdd ramps with pd low, and after pd falls

.include benches/fixture.spice
.include benches/trim_search.spice

* current probes
* The vbp probe is one integrator source unit (W = 4, L = 2) into 0.7 V, near a G
* node's level, so it reads the I0 that a half gets. The vcasc probe is one follower
* unit (W = 3, L = 1) on a shunt-sized NMOS (W = 3.5, L = 3) whose gate the bench holds
* at a half's quiescent G level, as a cascoded copy sits in the integrator. It carries
* about I0 and reads vcasc the way the copies do, through the Vds it leaves them.
* Each probe adds one gate and no DC current to its line: 8 um2 to the 128 um2 of
* unit gates on vbp (6 %) and 3 um2 to the 261 um2 of follower and cascode gates on
* vcasc (1 %).
xprobe_vbp probe_vbp xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_vbp probe_vbp 0 0.7
vprobe_vcasc probe_vcasc_drain 0 0.7
xprobe_vcasc probe_vcasc_drain xdut.vcasc probe_x 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprobe_load probe_x probe_gate 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
vprobe_gate probe_gate 0 0.7

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* load gate at the G level of the trimmed filter
op
let g_level = v(xdut.g1_ip)
alter vprobe_gate dc = $&g_level

* vdd from 0 to full in 1 us, from an operating point with everything at 0 V
alter vsupply dc = 0
alter @vsupply[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 5n 6u 0 5n
let supply_level = v(vdd)
let vbp_current = i(vprobe_vbp)
let vcasc_current = i(vprobe_vcasc)
wrdata startup_ramp.txt supply_level vbp_current vcasc_current

* pd released at 1 us
alter vsupply dc = $&supply
alter @vsupply[pwl] = [ 0 $&supply 20u $&supply ]
* the operating point is taken in power-down too
alter vpd dc = $&supply
alter @vpd[pulse] = [ $&supply 0 1u 1n 1n 1 2 ]
tran 5n 6u 0 5n
let pd_level = v(pd)
let vbp_current = i(vprobe_vbp)
let vcasc_current = i(vprobe_vcasc)
wrdata startup_pd.txt pd_level vbp_current vcasc_current
.endc

.end
