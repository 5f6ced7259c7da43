* ac_pair: the ac bench with the drawn iq_integrator and the other blocks as schematic

.include cells/vi_input.spice
.include cells/output_stage.spice
.include cells/bias.spice
.include benches/fixture.spice
.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
.endc
.include benches/ac_sweep.spice

.end
