* supply: active current at the trimmed code, then power-down current, both from a transient

.include benches/fixture.spice
.include benches/trim_search.spice

.control
let supply = @vsupply[dc]
alter @vpd[pulse] = [ 0 $&supply 5u 1n 1n 1 2 ]
tran 10n 12u

* vsupply also feeds the reference, so its current counts iref
meas tran active_vdd avg i(vsupply) from=4u to=5u
meas tran down_vdd avg i(vsupply) from=11u to=12u
let supply_ua = -active_vdd * 1e6
let powerdown_ua = -down_vdd * 1e6
print supply_ua powerdown_ua

* reference pin and the mixer's common-mode current, outside the supply
meas tran active_ref avg i(vref_meter) from=4u to=5u
meas tran iref_pin_v avg v(iref) from=4u to=5u
meas tran mixer_cm avg i(vcm) from=4u to=5u
let iref_ua = active_ref * 1e6
let iref_headroom_v = supply - iref_pin_v
let mixer_cm_ua = -mixer_cm * 1e6
print iref_ua iref_headroom_v mixer_cm_ua
.endc

.end
