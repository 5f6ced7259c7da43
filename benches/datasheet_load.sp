* datasheet_load: response against the load capacitance at the code trimmed in 1 pF, and the output impedance

.include benches/fixture.spice
.include benches/trim_search.spice

* ac probe current into outp_i, quiet until the impedance sweep
iprobe 0 outp_i dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* DC level of the pins
* wrdata takes the op plot's first vector as its scale, and the post ignores it.
op
let output_cm_mv = 250 * (v(outp_i) + v(outn_i) + v(outp_q) + v(outn_q))
wrdata output_level.txt output_cm_mv

* The code stays as the search left it in the fixture's 1 pF while the load is stepped,
* as it would in a part trimmed in a standard load. The sweep reaches 0.2 and 4 MHz
* because a heavy load tilts the passband down.
foreach load 0.5 1 1.5 2 2.5 3 4 5 7 10
  let farad = $load * 1e-12
  alter cload_pi capacitance = $&farad
  alter cload_ni capacitance = $&farad
  alter cload_pq capacitance = $&farad
  alter cload_nq capacitance = $&farad
  alter vsource_qp acphase = -90
  alter vsource_qn acphase = 90
  ac lin 381 0.2e6 4e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  let load_pf = 0 * real(frequency) + $load
  wrdata positive_load{$load}.txt vi vq load_pf
  alter vsource_qp acphase = 90
  alter vsource_qn acphase = -90
  ac lin 381 0.2e6 4e6
  let vi = v(outp_i) - v(outn_i)
  let vq = v(outp_q) - v(outn_q)
  let load_pf = 0 * real(frequency) + $load
  wrdata image_load{$load}.txt vi vq load_pf
end

* impedance at outp_i with the mixer quiet, the fixture's own 1 pF and 100 kohm in place
alter cload_pi capacitance = 1e-12
alter cload_ni capacitance = 1e-12
alter cload_pq capacitance = 1e-12
alter cload_nq capacitance = 1e-12
alter vsource_ip acmag = 0
alter vsource_in acmag = 0
alter vsource_qp acmag = 0
alter vsource_qn acmag = 0
alter iprobe acmag = 1
ac dec 10 1e3 1e7
let zpin = v(outp_i)
let load_ohm = 0 * real(frequency) + @rload_pi[resistance]
let load_farad = 0 * real(frequency) + @cload_pi[capacitance]
wrdata output_impedance.txt zpin load_ohm load_farad
.endc

.end
