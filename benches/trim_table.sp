* trim_table: the positive response and the 2 MHz image of every code, for the records

.include benches/fixture.spice
.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
.endc
.include benches/trim_table.spice

.end
