* startup: bias lines after vdd ramps with pd low, and after pd falls

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* vdd from 0 to full in 1 us, from an operating point with everything at 0 V
alter vsupply dc = 0
alter @vsupply[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 5n 6u 0 5n
let vsg = v(vdd) - v(xdut.vbp)
let vcasc = v(xdut.vcasc)
wrdata startup_ramp.txt vsg vcasc

* pd released at 1 us
alter vsupply dc = $&supply
alter @vsupply[pwl] = [ 0 $&supply 20u $&supply ]
* the operating point is taken in power-down too
alter vpd dc = $&supply
alter @vpd[pulse] = [ $&supply 0 1u 1n 1n 1 2 ]
tran 5n 6u 0 5n
let vsg = v(vdd) - v(xdut.vbp)
let vcasc = v(xdut.vcasc)
wrdata startup_pd.txt vsg vcasc
.endc

.end
