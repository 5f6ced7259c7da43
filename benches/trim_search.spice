* trim search: leaves the trim pins at the code whose passband centre (midpoint of the
* -3 dB edges) is nearest 2.0 MHz, or at fixed_code when that is 0 to 15

.param fixed_code = -1
.csparam fixed_code = {fixed_code}

.control
* The search's vectors go in the constant plot, which every later plot still sees, so
* that a deck may run analyses before the search.
setplot const
let supply = @vsupply[dc]
let target = 2e6

* centre of each code: -1 not swept, 0 below the sweep, 1e9 above it
let centre = vector(16) * 0 - 1
let low = -1
let high = 16
let next = floor((low + high) / 2)
if fixed_code >= 0
  let next = -1
  let best = fixed_code
end

* Bisection for the lowest code whose centre reaches 2 MHz, which the monotonic table
* gives in four or five sweeps, then the neighbours of the nearer code until neither
* is nearer. The count bounds the loop, and the search fails if it runs out.
let sweeps = 0
repeat 16
  if next < 0
    break
  end
  let sweeps = sweeps + 1
  let bit3 = floor(next / 8)
  let bit2 = floor((next - 8 * bit3) / 4)
  let bit1 = floor((next - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = next - 8 * bit3 - 4 * bit2 - 2 * bit1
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
  meas ac search_peak_db max power_db
  meas ac search_peak_hz max_at power_db
  let edge_db = search_peak_db - 3.0103

  * A failed meas keeps the zero set here, which tells an edge beyond the sweep.
  let search_edge_low_hz = 0
  let search_edge_high_hz = 0
  meas ac search_edge_low_hz when power_db=edge_db rise=1
  meas ac search_edge_high_hz when power_db=edge_db fall=last
  * Only the edges inside the sweep tell where the passband lies. With neither, the
  * peak does.
  let low_found = 0
  let high_found = 0
  if search_edge_low_hz > 0
    let low_found = 1
  end
  if search_edge_high_hz > search_edge_low_hz
    let high_found = 1
  end
  if low_found + high_found = 2
    let centre[$&next] = (search_edge_low_hz + search_edge_high_hz) / 2
  else
    let centre[$&next] = 0
    if low_found = 1
      let centre[$&next] = 1e9
    end
    if (low_found + high_found = 0) & (search_peak_hz > target)
      let centre[$&next] = 1e9
    end
  end

  if high - low > 1
    if centre[$&next] >= target
      let high = next
    else
      let low = next
    end
  end

  * next code to sweep
  let next = -1
  if high - low > 1
    let next = floor((low + high) / 2)
  else
    let best = -1
    let best_error = 1e99
    let code = 0
    repeat 16
      if (centre[$&code] > 0) & (centre[$&code] < 1e9)
        let error = abs(centre[$&code] - target)
        if error < best_error
          let best = code
          let best_error = error
        end
      end
      let code = code + 1
    end
    if best >= 0
      let below = best - 1
      let above = best + 1
      if below < 0
        let below = 0
      end
      if above > 15
        let above = 15
      end
      if centre[$&below] < 0
        let next = below
      else
        if centre[$&above] < 0
          let next = above
        end
      end
    end
  end
end

if (next >= 0) | (best < 0)
  echo trim search: no code has both edges in the sweep, or the search ran out of sweeps
  quit 1
end
let bit3 = floor(best / 8)
let bit2 = floor((best - 8 * bit3) / 4)
let bit1 = floor((best - 8 * bit3 - 4 * bit2) / 2)
let bit0 = best - 8 * bit3 - 4 * bit2 - 2 * bit1
let level0 = bit0 * supply
let level1 = bit1 * supply
let level2 = bit2 * supply
let level3 = bit3 * supply
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
set trim_code = "$&best"
echo "trim_code = $trim_code"
echo "trim_sweeps = $&sweeps"
.endc
