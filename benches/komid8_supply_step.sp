* KOMID8 supply step: full scale, VDD 3.0 V to 3.3 V and back

* ------------------------------------------------------------------
* komid8_supply_step.sp    output disturbance from a 0.3 V supply step
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice
.include benches/komid8_stack_nodes.spice

* ngspice's own sparse solver. KLU stops at the high range's operating
* point, which the sparse solver reaches by gmin stepping.
.option num_threads=1 method=gear reltol=1e-4

* the step is fixed by the specification, whatever the corner's supply
VDD   VDD 0 PWL(0 3.0 2u 3.0 2.1u 3.3 7u 3.3 7.1u 3.0)
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* Code 255, pins through 1 kOhm from VDD and VSS. The row's range
* parameter picks the range, 0 low and 1 high, and RANGE follows VDD
* through the step as a pin driven from the same supply would.
.param range=0
ERANGE SRC_RANGE 0 VDD 0 {range}
RRANGE SRC_RANGE PIN_RANGE 1k
RD0    VDD PIN_D0 1k
RD1    VDD PIN_D1 1k
RD2    VDD PIN_D2 1k
RD3    VDD PIN_D3 1k
RD4    VDD PIN_D4 1k
RD5    VDD PIN_D5 1k
RD6    VDD PIN_D6 1k
RD7    VDD PIN_D7 1k

.control
set num_threads=1

* a failed operating point stops the run instead of being settled
* by a hidden transient
optran 1 1 1 0 1u 0

save i(vload) i(viref) v(vdd)
tran 1n 12u 0 10n

* waveforms for the datasheet
set wr_singlescale wr_vecnames
wrdata supply_step.txt i(vload) i(viref) v(vdd)

* A failed meas keeps the value it had, so each starts from zero.
let before = 0
let reference = 0
let highest = 0
let lowest = 0
meas tran before avg i(vload) from = 1.8u to = 2u
meas tran reference avg i(viref) from = 1.8u to = 2u
meas tran highest max i(vload) from = 2u to = 12u
meas tran lowest min i(vload) from = 2u to = 12u
if before <= 0 | reference <= 0 | highest <= 0 | lowest <= 0
  echo "ERROR: supply_step: a measure failed"
  quit 1
end

* the range from full scale, 6.375 x IREF low and 25.5 x IREF high
let lsb = 0.025 * reference
if before > 16 * reference
  let lsb = 0.1 * reference
end
let rise = (highest - before) / lsb
let fall = (before - lowest) / lsb
let peak_lsb = rise
if fall > rise
  let peak_lsb = fall
end
echo "peak_lsb = $&peak_lsb"
.endc

.end
