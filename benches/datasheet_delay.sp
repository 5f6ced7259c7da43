* datasheet_delay: the positive response over the channel at the trimmed code, for its group delay

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* 5 kHz steps, reaching past both channel edges for the central differences
ac lin 241 1.4e6 2.6e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata delay.txt vi vq
.endc

.end
