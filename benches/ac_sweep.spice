* ac sweep: the positive response and the 2 MHz image at the code on the trim pins, then
* the positive response at the two ends of the code table

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* positive tone, 10 kHz steps so that 2 MHz is a point
alter vsource_qp acphase = -90
alter vsource_qn acphase = 90
ac lin 301 0.5e6 3.5e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
let code = 0 * real(frequency) + $trim_code
wrdata positive.txt vi vq code

* image tone at 2 MHz
alter vsource_qp acphase = 90
alter vsource_qn acphase = -90
ac lin 1 2e6 2e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata image.txt vi vq

* codes 0 and 15, for the bandwidth at the ends of the table
alter vsource_qp acphase = -90
alter vsource_qn acphase = 90
foreach end 0 15
  let level = floor($end / 8) * supply
  alter vtrim0 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim3 dc = $&level
  ac lin 301 0.5e6 3.5e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  wrdata positive_code{$end}.txt vi vq
end
.endc
