* supply: active current at the trimmed code, then power-down current, both from a transient

.include benches/fixture.spice
.include benches/trim_search.spice

.control
let supply = @vsupply[dc]
alter @vpd[pulse] = [ 0 $&supply 5u 1n 1n 1 2 ]
tran 10n 12u
.endc

.include benches/supply_measure.spice

.end
