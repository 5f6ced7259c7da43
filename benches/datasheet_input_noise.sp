* datasheet_input_noise: output noise of each channel with the 1 kohm sources' own shares, at the trimmed code

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* The last argument asks ngspice for every device's share, which holds each 1 kohm
* source resistor's noise at the output. The run refers its input noise to the
* channel's own p source, whose gain the post takes from onoise over inoise.
noise v(outp_i, outn_i) vsource_ip lin 101 1.5e6 2.5e6 1
setplot previous
wrdata input_noise_i.txt onoise_spectrum inoise_spectrum onoise_rsource_ip onoise_rsource_in onoise_rsource_qp onoise_rsource_qn
noise v(outp_q, outn_q) vsource_qp lin 101 1.5e6 2.5e6 1
setplot previous
wrdata input_noise_q.txt onoise_spectrum inoise_spectrum onoise_rsource_qp onoise_rsource_ip onoise_rsource_in onoise_rsource_qn
.endc

.end
