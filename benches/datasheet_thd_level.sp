* datasheet_thd_level: THD and gain of the real I output for a positive 2 MHz tone, from the reference level to the rails

.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/tone_level.spice

.control
set wr_singlescale
set wr_vecnames

* Ten levels in equal steps of dB, from the thd bench's half-quiescent tone up to the
* tone whose pins just reach vss or vdd. The post checks that the steps are equal.
let supply = @vsupply[dc]
let centre = @vcm[dc]
let top = 2 * centre
if supply - centre < centre
  let top = 2 * (supply - centre)
end
let step = (top / $tone_amplitude) ^ (1 / 9)
set step = "$&step"

foreach index 0 1 2 3 4 5 6 7 8 9
  let amplitude = $tone_amplitude * $step ^ $index
  let half = amplitude / 2
  set amplitude = "$&amplitude"
  alter @vsource_ip[sin] = [ 0 $&half 2e6 0 0 0 ]
  alter @vsource_in[sin] = [ 0 $&half 2e6 0 0 180 ]
  alter @vsource_qp[sin] = [ 0 $&half 2e6 0 0 -90 ]
  alter @vsource_qn[sin] = [ 0 $&half 2e6 0 0 90 ]
  tran 2n 6u 0 2n
  let vi = v(outp_i) - v(outn_i)
  let level = 0 * vi + $amplitude
  wrdata thd_level_{$index}.txt vi level
end
.endc

.end
