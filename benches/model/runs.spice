* model block runs at each code of $codes: operating point, I and Q drives, and
* with $with_noise set, the block noise densities

* At ss_cold a solve from scratch takes gmin stepping and up to thousands of Newton
* iterations, and every ac and noise run solves its operating point again. So only each
* code's first point is solved from scratch, and every later one starts from a .nodeset
* of the point before it, in a copy of the circuit that point.sp loads with point.spice.
* wrnodev writes .ic lines, which an op ignores, so sed turns them into .nodeset lines.
* A code's first point is solved in a fresh copy with an empty point.spice, so it does
* not depend on the codes run before it.

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* Only one copy of the circuit is held at a time, each about 0.9 GB with the kit's
* models, so the deck's own goes first. Three copies at once ran three corners' groups
* out of memory.
remcirc
foreach code $codes
  let bit3 = floor($code / 8)
  let bit2 = floor(($code - 8 * bit3) / 4)
  let bit1 = floor(($code - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  set trim0 = "$&level0"
  set trim1 = "$&level1"
  set trim2 = "$&level2"
  set trim3 = "$&level3"

  * G levels, from scratch, in a fresh copy with no starting point
  shell cp /dev/null point.spice
  source point.sp
  alter vtrim0 dc = $trim0
  alter vtrim1 dc = $trim1
  alter vtrim2 dc = $trim2
  alter vtrim3 dc = $trim3
  op
  let level_a_ip = v(a_ip)
  let level_a_in = v(a_in)
  let level_a_qp = v(a_qp)
  let level_a_qn = v(a_qn)
  let level_b_ip = v(b_ip)
  let level_b_in = v(b_in)
  let level_b_qp = v(b_qp)
  let level_b_qn = v(b_qn)
  set g_a_ip = "$&level_a_ip"
  set g_a_in = "$&level_a_in"
  set g_a_qp = "$&level_a_qp"
  set g_a_qn = "$&level_a_qn"
  set g_b_ip = "$&level_b_ip"
  set g_b_in = "$&level_b_in"
  set g_b_qp = "$&level_b_qp"
  set g_b_qn = "$&level_b_qn"

  * sources at the G levels they stand for, from the first point
  wrnodev point.ic
  remcirc
  shell cp point.ic point.spice
  shell sed -i -e s/^.ic/.nodeset/ point.spice
  source point.sp
  alter vtrim0 dc = $trim0
  alter vtrim1 dc = $trim1
  alter vtrim2 dc = $trim2
  alter vtrim3 dc = $trim3
  alter vm_ip dc = $g_a_ip
  alter vm_in dc = $g_a_in
  alter vm_qp dc = $g_a_qp
  alter vm_qn dc = $g_a_qn
  alter vlfb_ip dc = $g_a_ip
  alter vlfb_in dc = $g_a_in
  alter vlfb_qp dc = $g_a_qp
  alter vlfb_qn dc = $g_a_qn
  alter vo_ip dc = $g_b_ip
  alter vo_in dc = $g_b_in
  alter vo_qp dc = $g_b_qp
  alter vo_qn dc = $g_b_qn
  * the first integrator's leapfrog lands crossed on the second's G
  alter vlfa_ip dc = $g_b_in
  alter vlfa_in dc = $g_b_ip
  alter vlfa_qp dc = $g_b_qn
  alter vlfa_qn dc = $g_b_qp

  * shunt probes
  op
  let gm_a_ip = @m.xprobe_a_ip.msky130_fd_pr__nfet_01v8[gm]
  let id_a_ip = @m.xprobe_a_ip.msky130_fd_pr__nfet_01v8[id]
  let gm_a_in = @m.xprobe_a_in.msky130_fd_pr__nfet_01v8[gm]
  let id_a_in = @m.xprobe_a_in.msky130_fd_pr__nfet_01v8[id]
  let gm_a_qp = @m.xprobe_a_qp.msky130_fd_pr__nfet_01v8[gm]
  let id_a_qp = @m.xprobe_a_qp.msky130_fd_pr__nfet_01v8[id]
  let gm_a_qn = @m.xprobe_a_qn.msky130_fd_pr__nfet_01v8[gm]
  let id_a_qn = @m.xprobe_a_qn.msky130_fd_pr__nfet_01v8[id]
  let gm_b_ip = @m.xprobe_b_ip.msky130_fd_pr__nfet_01v8[gm]
  let id_b_ip = @m.xprobe_b_ip.msky130_fd_pr__nfet_01v8[id]
  let gm_b_in = @m.xprobe_b_in.msky130_fd_pr__nfet_01v8[gm]
  let id_b_in = @m.xprobe_b_in.msky130_fd_pr__nfet_01v8[id]
  let gm_b_qp = @m.xprobe_b_qp.msky130_fd_pr__nfet_01v8[gm]
  let id_b_qp = @m.xprobe_b_qp.msky130_fd_pr__nfet_01v8[id]
  let gm_b_qn = @m.xprobe_b_qn.msky130_fd_pr__nfet_01v8[gm]
  let id_b_qn = @m.xprobe_b_qn.msky130_fd_pr__nfet_01v8[id]
  wrdata op_{$code}.txt gm_a_ip id_a_ip gm_a_in id_a_in gm_a_qp id_a_qp gm_a_qn id_a_qn gm_b_ip id_b_ip gm_b_in id_b_in gm_b_qp id_b_qp gm_b_qn id_b_qn

  * the ac and noise runs, from the second point
  wrnodev point.ic
  remcirc
  shell cp point.ic point.spice
  shell sed -i -e s/^.ic/.nodeset/ point.spice
  source point.sp
  alter vtrim0 dc = $trim0
  alter vtrim1 dc = $trim1
  alter vtrim2 dc = $trim2
  alter vtrim3 dc = $trim3
  alter vm_ip dc = $g_a_ip
  alter vm_in dc = $g_a_in
  alter vm_qp dc = $g_a_qp
  alter vm_qn dc = $g_a_qn
  alter vlfb_ip dc = $g_a_ip
  alter vlfb_in dc = $g_a_in
  alter vlfb_qp dc = $g_a_qp
  alter vlfb_qn dc = $g_a_qn
  alter vo_ip dc = $g_b_ip
  alter vo_in dc = $g_b_in
  alter vo_qp dc = $g_b_qp
  alter vo_qn dc = $g_b_qn
  * the first integrator's leapfrog lands crossed on the second's G
  alter vlfa_ip dc = $g_b_in
  alter vlfa_in dc = $g_b_ip
  alter vlfa_qp dc = $g_b_qn
  alter vlfa_qn dc = $g_b_qp

  * each block driven on its own, I then Q
  * One block at a time, because under mismatch a drive leaks into the shared bias
  * lines and would reach the other blocks' tables.
  foreach drive i q
    foreach block iin_a iin_b vmix vo
      foreach source iin_a iin_b vmix vo
        foreach half ip in qp qn
          alter @{$source}_{$half}[acmag] = 0
        end
      end
      alter @{$block}_{$drive}p[acmag] = 0.5
      alter @{$block}_{$drive}n[acmag] = 0.5
      ac lin 21 1e6 3e6
      let va_i = v(a_ip) - v(a_in)
      let va_q = v(a_qp) - v(a_qn)
      let ya_i = i(vlfa_ip) - i(vlfa_in)
      let ya_q = i(vlfa_qp) - i(vlfa_qn)
      let vb_i = v(b_ip) - v(b_in)
      let vb_q = v(b_qp) - v(b_qn)
      let yb_i = i(vlfb_ip) - i(vlfb_in)
      let yb_q = i(vlfb_qp) - i(vlfb_qn)
      let um_i = i(vm_ip) - i(vm_in)
      let um_q = i(vm_qp) - i(vm_qn)
      let out_i = v(oout_pi) - v(oout_ni)
      let out_q = v(oout_pq) - v(oout_nq)
      wrdata block_{$code}_{$drive}_{$block}.txt va_i va_q ya_i ya_q vb_i vb_q yb_i yb_q um_i um_q out_i out_q
    end
  end

  * noise of each block on its own, 1.5 to 2.5 MHz
  if $?with_noise
    noise v(a_ip, a_in) iin_a_ip lin 21 1.5e6 2.5e6
    setplot previous
    let noise_ga_i = onoise_spectrum
    wrdata noise_ga_i_{$code}.txt noise_ga_i
    noise v(a_qp, a_qn) iin_a_qp lin 21 1.5e6 2.5e6
    setplot previous
    let noise_ga_q = onoise_spectrum
    wrdata noise_ga_q_{$code}.txt noise_ga_q
    noise v(ya_i) iin_a_ip lin 21 1.5e6 2.5e6
    setplot previous
    let noise_lfa_i = onoise_spectrum
    wrdata noise_lfa_i_{$code}.txt noise_lfa_i
    noise v(ya_q) iin_a_qp lin 21 1.5e6 2.5e6
    setplot previous
    let noise_lfa_q = onoise_spectrum
    wrdata noise_lfa_q_{$code}.txt noise_lfa_q
    noise v(b_ip, b_in) iin_b_ip lin 21 1.5e6 2.5e6
    setplot previous
    let noise_g_i = onoise_spectrum
    wrdata noise_g_i_{$code}.txt noise_g_i
    noise v(b_qp, b_qn) iin_b_qp lin 21 1.5e6 2.5e6
    setplot previous
    let noise_g_q = onoise_spectrum
    wrdata noise_g_q_{$code}.txt noise_g_q
    noise v(yb_i) iin_b_ip lin 21 1.5e6 2.5e6
    setplot previous
    let noise_lf_i = onoise_spectrum
    wrdata noise_lf_i_{$code}.txt noise_lf_i
    noise v(yb_q) iin_b_qp lin 21 1.5e6 2.5e6
    setplot previous
    let noise_lf_q = onoise_spectrum
    wrdata noise_lf_q_{$code}.txt noise_lf_q
    noise v(um_i) vmix_ip lin 21 1.5e6 2.5e6
    setplot previous
    let noise_input_i = onoise_spectrum
    wrdata noise_input_i_{$code}.txt noise_input_i
    noise v(um_q) vmix_qp lin 21 1.5e6 2.5e6
    setplot previous
    let noise_input_q = onoise_spectrum
    wrdata noise_input_q_{$code}.txt noise_input_q
    noise v(oout_pi, oout_ni) vo_ip lin 21 1.5e6 2.5e6
    setplot previous
    let noise_output_i = onoise_spectrum
    wrdata noise_output_i_{$code}.txt noise_output_i
    noise v(oout_pq, oout_nq) vo_qp lin 21 1.5e6 2.5e6
    setplot previous
    let noise_output_q = onoise_spectrum
    wrdata noise_output_q_{$code}.txt noise_output_q
  end
  remcirc
  destroy all
end
.endc
