* datasheet_psrr: supply ripple to the differential outputs with the inputs quiet, at the trimmed code

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* signal gain for a positive 2 MHz tone
ac lin 1 2e6 2e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata signal.txt vi vq

* 1 V of ripple on vdd, the mixer sources quiet
alter vsupply acmag = 1
alter vsource_ip acmag = 0
alter vsource_in acmag = 0
alter vsource_qp acmag = 0
alter vsource_qn acmag = 0
ac lin 1 2e6 2e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata supply.txt vi vq
ac dec 20 1e4 2e7
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata supply_wide.txt vi vq
.endc

.end
