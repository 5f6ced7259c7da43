* ac: every trim code's positive response and its image at 2 MHz

.include benches/fixture.spice
.include benches/ac_sweep.spice

.end
