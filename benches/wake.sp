* wake: pd held high for 1 us, then released under a running 2 MHz complex tone

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
* 50 mV peak differential, a quarter of the typical half-quiescent tone
alter @vsource_ip[sin] = [ 0 0.025 2e6 0 0 0 ]
alter @vsource_in[sin] = [ 0 0.025 2e6 0 0 180 ]
alter @vsource_qp[sin] = [ 0 0.025 2e6 0 0 -90 ]
alter @vsource_qn[sin] = [ 0 0.025 2e6 0 0 90 ]
let supply = @vsupply[dc]
* the operating point is taken in power-down too
alter vpd dc = $&supply
alter @vpd[pulse] = [ $&supply 0 1u 1n 1n 1 2 ]
tran 2n 8u 0 4n
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata wake.txt vi vq
meas tran g1_ip_at_5us_v find v(xdut.g1_ip) at=5u
meas tran g1_qn_at_5us_v find v(xdut.g1_qn) at=5u
.endc

.end
