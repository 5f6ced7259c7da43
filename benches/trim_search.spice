* trim search: steps the 16 codes and leaves the trim pins at the code whose passband
* centre (midpoint of the -3 dB edges) is nearest 2.0 MHz

.control
let supply = @vsupply[dc]
set best_code = -1
set best_error = 1e99
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
  ac lin 201 0.5e6 3.5e6
  let power_db = 10 * log10(mag(v(outp_i) - v(outn_i))^2 + mag(v(outp_q) - v(outn_q))^2)
  meas ac peak_db max power_db
  let edge_db = peak_db - 3.0103
  * Edges outside the sweep fail at the ends of the code range; a failed meas keeps
  * the zero set here, so such a code is skipped.
  let edge_low = 0
  let edge_high = 0
  meas ac edge_low when power_db=edge_db rise=1
  meas ac edge_high when power_db=edge_db fall=last
  if (edge_low > 0) & (edge_high > edge_low)
    let centre_error = abs((edge_low + edge_high) / 2 - 2e6)
    if centre_error < $best_error
      set best_code = $code
      set best_error = "$&centre_error"
    end
  end
end

if $best_code < 0
  echo trim search: no code has both edges in the sweep
  quit 1
end
let chosen = $best_code
let bit3 = floor(chosen / 8)
let bit2 = floor((chosen - 8 * bit3) / 4)
let bit1 = floor((chosen - 8 * bit3 - 4 * bit2) / 2)
let bit0 = chosen - 8 * bit3 - 4 * bit2 - 2 * bit1
let level0 = bit0 * supply
let level1 = bit1 * supply
let level2 = bit2 * supply
let level3 = bit3 * supply
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
echo "trim_code = $best_code"
.endc
