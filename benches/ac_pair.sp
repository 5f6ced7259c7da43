* ac_pair: the ac bench with the drawn iq_integrator and the other blocks as schematic

.include cells/vi_input.spice
.include cells/output_stage.spice
.include cells/bias.spice
.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/ac_sweep.spice

.end
