* datasheet_ac: trim table, then responses, input impedance and levels at the trimmed code

.include benches/fixture.spice
.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
.endc
.include benches/trim_table.spice

* The trim table sweep ends on the image tone, and the trim search needs the positive one.
.control
alter vsource_qp acphase = -90
alter vsource_qn acphase = 90
.endc

.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
let centre_level = @vcm[dc]
set centre_level = "$&centre_level"

* DC levels at the trimmed code
* wrdata takes the op plot's first vector as its scale, and the post ignores it.
op
let output_cm_mv = 250 * (v(outp_i) + v(outn_i) + v(outp_q) + v(outn_q))
let pin_current_ua = 250 * (v(source_ip) + v(source_in) + v(source_qp) + v(source_qn) - v(inp_i) - v(inn_i) - v(inp_q) - v(inn_q))
let pin_level_mv = 250 * (v(inp_i) + v(inn_i) + v(inp_q) + v(inn_q))
wrdata levels.txt output_cm_mv pin_current_ua pin_level_mv

* positive and image tones over the sweep of the trim search
* The pin current comes from the 1 kohm source resistor, so zin is the impedance that
* the mixer sees at inp_i while all four pins are driven.
alter vsource_qp acphase = -90
alter vsource_qn acphase = 90
ac lin 301 0.5e6 3.5e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
let zin = v(inp_i) * 1000 / (v(source_ip) - v(inp_i))
wrdata positive.txt vi vq zin
alter vsource_qp acphase = 90
alter vsource_qn acphase = -90
ac lin 301 0.5e6 3.5e6
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
wrdata image.txt vi vq

* wide positive sweep for the input impedance
alter vsource_qp acphase = -90
alter vsource_qn acphase = 90
ac dec 20 1e3 1e8
let vi = v(outp_i) - v(outn_i)
let vq = v(outp_q) - v(outn_q)
let zin = v(inp_i) * 1000 / (v(source_ip) - v(inp_i))
wrdata positive_wide.txt vi vq zin

* input common mode moved at the same code
foreach millivolts -200 -100 100 200
  let level = $centre_level + $millivolts / 1000
  alter vcm dc = $&level
  alter vsource_qp acphase = -90
  alter vsource_qn acphase = 90
  ac lin 301 0.5e6 3.5e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  wrdata positive_cm_{$millivolts}.txt vi vq
  alter vsource_qp acphase = 90
  alter vsource_qn acphase = -90
  ac lin 301 0.5e6 3.5e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  wrdata image_cm_{$millivolts}.txt vi vq
end
alter vcm dc = $centre_level

* pin currents before and after pd rises at 5 us
* They come from a transient, as in the supply bench, because a plain operating point
* can leave the wake latch in the wrong state. The source's own current is read, since
* a few pA across the 1 kohm resistor are far under the voltage tolerance.
alter @vpd[pulse] = [ 0 $&supply 5u 1n 1n 1 2 ]
tran 10n 12u
let pin_ip = -1e9 * i(vsource_ip)
let pin_in = -1e9 * i(vsource_in)
let pin_qp = -1e9 * i(vsource_qp)
let pin_qn = -1e9 * i(vsource_qn)
wrdata pin_currents.txt pin_ip pin_in pin_qp pin_qn
.endc

.end
