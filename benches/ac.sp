* ac: positive response and 2 MHz image at the trimmed code

.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/ac_sweep.spice

.end
