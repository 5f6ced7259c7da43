* noise: dynamic range at the half-quiescent tone, an estimate from .noise

.include benches/fixture.spice
.include benches/trim_search.spice
.include benches/tone_level.spice
.include benches/noise_measure.spice

.end
