* trim table: the positive response and the 2 MHz image of each code in $codes

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
foreach code $codes
  let bit3 = floor($code / 8)
  let bit2 = floor(($code - 8 * bit3) / 4)
  let bit1 = floor(($code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3

  * positive tone, 10 kHz steps so that 2 MHz is a point
  alter vsource_qp acphase = -90
  alter vsource_qn acphase = 90
  ac lin 301 0.5e6 3.5e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  wrdata positive_{$code}.txt vi vq

  * image tone at 2 MHz
  alter vsource_qp acphase = 90
  alter vsource_qn acphase = -90
  ac lin 1 2e6 2e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  wrdata image_{$code}.txt vi vq
end
.endc
