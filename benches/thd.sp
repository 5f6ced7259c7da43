* thd: I and Q outputs for a positive 2 MHz tone at the half-quiescent level

.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/tone_level.spice

.control
set wr_singlescale
set wr_vecnames
let half = $tone_amplitude / 2
alter @vsource_ip[sin] = [ 0 $&half 2e6 0 0 0 ]
alter @vsource_in[sin] = [ 0 $&half 2e6 0 0 180 ]
alter @vsource_qp[sin] = [ 0 $&half 2e6 0 0 -90 ]
alter @vsource_qn[sin] = [ 0 $&half 2e6 0 0 90 ]
* 3 us for the Butterworth envelope to settle, then 6 cycles
tran 2n 6u 0 2n
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata thd.txt vi vq
.endc

.end
