* KOMID supply step: low range full scale, VDD 3.0 V to 3.3 V and back

* ------------------------------------------------------------------
* supply_step.sp    output disturbance from a 0.3 V supply step
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* the step is fixed by the specification, whatever the corner's supply
VDD   VDD 0 PWL(0 3.0 2u 3.0 2.1u 3.3 7u 3.3 7.1u 3.0)
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* low range, code 63, pins through 1 kOhm from VDD and VSS
RRANGE 0 PIN_RANGE 1k
RD0    VDD PIN_D0 1k
RD1    VDD PIN_D1 1k
RD2    VDD PIN_D2 1k
RD3    VDD PIN_D3 1k
RD4    VDD PIN_D4 1k
RD5    VDD PIN_D5 1k

.control
set num_threads=1
save i(vload) i(viref) v(vdd)
tran 1n 12u 0 10n

* waveforms for the datasheet
set wr_singlescale wr_vecnames
wrdata supply_step.txt i(vload) i(viref) v(vdd)

meas tran before avg i(vload) from = 1.8u to = 2u
meas tran reference avg i(viref) from = 1.8u to = 2u
meas tran highest max i(vload) from = 2u to = 12u
meas tran lowest min i(vload) from = 2u to = 12u
let lsb = 0.1 * reference
let rise = (highest - before) / lsb
let fall = (before - lowest) / lsb
let peak_lsb = rise
if fall > rise
  let peak_lsb = fall
end
echo "peak_lsb = $&peak_lsb"
.endc

.end
