* datasheet_selectivity: positive and image response from DC to 10 MHz at the trimmed code

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* The image sweep gives the response at negative frequency. Both start at DC, where they meet.
alter vsource_qp acphase = -90
alter vsource_qn acphase = 90
ac lin 1001 0 10e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata selectivity_positive.txt vi vq
alter vsource_qp acphase = 90
alter vsource_qn acphase = -90
ac lin 1001 0 10e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata selectivity_image.txt vi vq
.endc

.end
