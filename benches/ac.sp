* ac: every trim code's positive response and its image at 2 MHz

.include benches/fixture.spice
.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
.endc
.include benches/ac_sweep.spice

.end
