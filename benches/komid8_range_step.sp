* KOMID8 range step: full scale, RANGE low to high and back

* ------------------------------------------------------------------
* komid8_range_step.sp    settling after a RANGE change at code 255
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice
.include benches/komid8_stack_nodes.spice

* KLU in place of ngspice's default sparse solver gives the same
* solution with a third of the factor time.
.option num_threads=1 method=gear reltol=1e-4 klu

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* code 255; RANGE high from 1 us to 13 us
VHIGH  SRC_HIGH 0 {vdd}
VRANGE SRC_RANGE 0 PULSE(0 {vdd} 1u 1n 1n 12u)
RRANGE SRC_RANGE PIN_RANGE 1k
RD0    SRC_HIGH PIN_D0 1k
RD1    SRC_HIGH PIN_D1 1k
RD2    SRC_HIGH PIN_D2 1k
RD3    SRC_HIGH PIN_D3 1k
RD4    SRC_HIGH PIN_D4 1k
RD5    SRC_HIGH PIN_D5 1k
RD6    SRC_HIGH PIN_D6 1k
RD7    SRC_HIGH PIN_D7 1k

.control
set num_threads=1

* a failed operating point stops the run instead of being settled
* by a hidden transient
optran 1 1 1 0 1u 0

save i(vload) i(viref)
tran 1n 25u 0 20n

* waveforms for the datasheet
set wr_singlescale wr_vecnames
wrdata range_step.txt i(vload) i(viref)

* final currents over each hold's last 0.5 us and the 0.5 us before
* A failed meas keeps the value it had, so each starts from zero.
let high_final = 0
let high_before = 0
let low_final = 0
let low_before = 0
let reference = 0
meas tran high_final avg i(vload) from = 12.5u to = 13u
meas tran high_before avg i(vload) from = 12u to = 12.5u
meas tran low_final avg i(vload) from = 24.5u to = 25u
meas tran low_before avg i(vload) from = 24u to = 24.5u
meas tran reference avg i(viref) from = 0.5u to = 1u
if high_final <= 0 | high_before <= 0 | low_final <= 0 | low_before <= 0 | reference <= 0
  echo "ERROR: range_step: a measure of the final currents failed"
  quit 1
end

* LSB of the range that is settled into
let high_lsb = 0.1 * reference
let low_lsb = 0.025 * reference

* each hold must end settled, well inside its band
let high_drift = abs(high_final - high_before) / high_lsb
let low_drift = abs(low_final - low_before) / low_lsb
if high_drift > 0.1 | low_drift > 0.1
  echo "ERROR: range_step: a hold still moves at its end ($&high_drift and $&low_drift LSB)"
  quit 1
end

* last exit from each band, 0 where never crossed
let up_high = 0
let up_low = 0
let down_high = 0
let down_low = 0
let up_above = high_final + high_lsb / 2
let up_below = high_final - high_lsb / 2
let down_above = low_final + low_lsb / 2
let down_below = low_final - low_lsb / 2
meas tran up_high when i(vload) = $&up_above cross = last from = 1u to = 13u
meas tran up_low when i(vload) = $&up_below cross = last from = 1u to = 13u
meas tran down_high when i(vload) = $&down_above cross = last from = 13u to = 25u
meas tran down_low when i(vload) = $&down_below cross = last from = 13u to = 25u

* each change crosses its far edge at least once
if up_low = 0 | down_high = 0
  echo "ERROR: range_step: a change never crossed its band"
  quit 1
end

let up_last = up_low
if up_high > up_last
  let up_last = up_high
end
let down_last = down_high
if down_low > down_last
  let down_last = down_low
end
let t_up_us = (up_last - 1u) * 1e6
let t_down_us = (down_last - 13u) * 1e6
let t_settle_us = t_up_us
if t_down_us > t_settle_us
  let t_settle_us = t_down_us
end
echo "t_up_us = $&t_up_us"
echo "t_down_us = $&t_down_us"
echo "t_settle_us = $&t_settle_us"
.endc

.end
