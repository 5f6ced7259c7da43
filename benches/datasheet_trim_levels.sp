* datasheet_trim_levels: each trim pin swept from vss to vdd at the trimmed code, its bit's inverter and gate line read

.include benches/fixture.spice
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* Every dc point here needs gmin stepping, at about 0.4 s a point, so the sweep takes
* 180 steps. Its vectors go in the constant plot, which the dc plots still see.
setplot const
let supply = @vsupply[dc]
let step = supply / 180

* The pin is read after its 1 kohm driver, and the driver's own current is the pin's.
* The swept pin's bit ends at its trimmed level again before the next pin.
foreach pin 0 1 2 3
  setplot const
  let kept = @vtrim{$pin}[dc]
  dc vtrim{$pin} 0 $&supply $&step
  let pin_v = v(trim{$pin})
  let inverter_v = v(xdut.xbias.trim{$pin}_b)
  let gate_v = v(xdut.xbias.bit{$pin})
  let pin_a = -i(vtrim{$pin})
  wrdata trim_level{$pin}.txt pin_v inverter_v gate_v pin_a
  alter vtrim{$pin} dc = $&kept
end

* input admittance of each pin at the trimmed code, the mixer quiet
alter vsource_ip acmag = 0
alter vsource_in acmag = 0
alter vsource_qp acmag = 0
alter vsource_qn acmag = 0
foreach pin 0 1 2 3
  alter vtrim{$pin} acmag = 1
  ac lin 1 1e6 1e6
  let pin_y = -i(vtrim{$pin})
  wrdata trim_admittance{$pin}.txt pin_y
  alter vtrim{$pin} acmag = 0
end
.endc

.end
