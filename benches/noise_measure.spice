* noise measurement: each channel's tone r.m.s. and its output noise from 1.5 to 2.5 MHz

.control
set wr_singlescale
set wr_vecnames

* tone_output and tone_output_q hold each channel's differential tone amplitude (V peak)
let tone_rms = $tone_output / sqrt(2)
echo "tone_output_rms_v = $&tone_rms"

* each channel's own tone and noise, and the post keeps the worse
noise v(outp_i, outn_i) vsource_ip lin 101 1.5e6 2.5e6
setplot previous
let tone_rms = $tone_output / sqrt(2)
wrdata tone.txt tone_rms
wrdata noise_spectrum.txt onoise_spectrum
noise v(outp_q, outn_q) vsource_ip lin 101 1.5e6 2.5e6
setplot previous
let tone_rms = $tone_output_q / sqrt(2)
wrdata tone_q.txt tone_rms
wrdata noise_spectrum_q.txt onoise_spectrum
.endc
