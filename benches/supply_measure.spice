* supply measurement: active from 4 to 5 us, power-down from 11 to 12 us, pd rising at 5 us

.control
* vsupply feeds vdd and the reference, and vcm the four input pins, whose current
* leaves through the filter's vss. Both come from the battery, so both count.
meas tran active_vdd avg i(vsupply) from=4u to=5u
meas tran mixer_cm avg i(vcm) from=4u to=5u
meas tran down_vdd avg i(vsupply) from=11u to=12u
meas tran down_cm avg i(vcm) from=11u to=12u
let supply_ua = -(active_vdd + mixer_cm) * 1e6
let powerdown_ua = -(down_vdd + down_cm) * 1e6
print supply_ua powerdown_ua

* reference pin and the mixer's common-mode current on their own
meas tran active_ref avg i(vref_meter) from=4u to=5u
meas tran supply_v avg v(vdd) from=4u to=5u
meas tran iref_pin_v avg v(iref) from=4u to=5u
let iref_ua = active_ref * 1e6
let iref_headroom_v = supply_v - iref_pin_v
let mixer_cm_ua = -mixer_cm * 1e6
print iref_ua iref_headroom_v mixer_cm_ua
.endc
