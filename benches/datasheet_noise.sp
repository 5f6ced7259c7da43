* datasheet_noise: output noise density from 10 kHz to 20 MHz at the trimmed code, and the in-band tone

.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/tone_level.spice

.control
set wr_singlescale
set wr_vecnames

* The wide sweep is for the plot. The dynamic range is taken from the 10 kHz grid of
* the noise bench, because the wide sweep has only a few points in the channel.
noise v(outp_i, outn_i) vsource_ip dec 20 1e4 2e7
setplot previous
wrdata noise_wide.txt onoise_spectrum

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

.end
