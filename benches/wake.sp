* wake: pd released under a running 2 MHz complex tone at two levels, then a supply ramp with pd low

.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/tone_level.spice

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
let half = $tone_amplitude / 2
set half = "$&half"

* the operating point is taken in power-down too
alter vpd dc = $&supply
alter @vpd[pulse] = [ $&supply 0 1u 1n 1n 1 2 ]

* small tone, 50 mV peak differential
alter @vsource_ip[sin] = [ 0 0.025 2e6 0 0 0 ]
alter @vsource_in[sin] = [ 0 0.025 2e6 0 0 180 ]
alter @vsource_qp[sin] = [ 0 0.025 2e6 0 0 -90 ]
alter @vsource_qn[sin] = [ 0 0.025 2e6 0 0 90 ]
tran 2n 8u 0 4n
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata wake_small.txt vi vq

* half-quiescent tone
alter @vsource_ip[sin] = [ 0 $half 2e6 0 0 0 ]
alter @vsource_in[sin] = [ 0 $half 2e6 0 0 180 ]
alter @vsource_qp[sin] = [ 0 $half 2e6 0 0 -90 ]
alter @vsource_qn[sin] = [ 0 $half 2e6 0 0 90 ]
tran 2n 8u 0 4n
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata wake_half.txt vi vq

* supply ramp from 0 V in 1 us with pd held low and the half-quiescent tone running
alter vpd dc = 0
alter @vpd[pulse] = [ 0 0 1u 1n 1n 1 2 ]
alter vsupply dc = 0
alter @vsupply[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 2n 16u 0 4n
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
let supply_level = v(vdd)
wrdata wake_ramp.txt vi vq supply_level
.endc

.end
