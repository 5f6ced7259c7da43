* supply: active current at the trimmed code, then power-down current, both from a transient

.include benches/fixture.spice
.include benches/trim_search.spice

.control
let supply = @vsupply[dc]
alter @vpd[pulse] = [ 0 $&supply 5u 1n 1n 1 2 ]
tran 10n 12u
meas tran active_vdd avg i(vsupply) from=4u to=5u
meas tran active_ref avg i(vref_meter) from=4u to=5u
meas tran down_vdd avg i(vsupply) from=11u to=12u
meas tran down_ref avg i(vref_meter) from=11u to=12u
let supply_ua = (-active_vdd + active_ref) * 1e6
let powerdown_ua = (-down_vdd + down_ref) * 1e6
print supply_ua powerdown_ua
.endc

.end
