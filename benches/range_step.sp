* KOMID range step: full scale, RANGE low to high and back

* ------------------------------------------------------------------
* range_step.sp    settling after a RANGE change at code 63
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* code 63; RANGE high from 1 us to 11 us
VHIGH  SRC_HIGH 0 {vdd}
VRANGE SRC_RANGE 0 PULSE(0 {vdd} 1u 1n 1n 10u)
RRANGE SRC_RANGE PIN_RANGE 1k
RD0    SRC_HIGH PIN_D0 1k
RD1    SRC_HIGH PIN_D1 1k
RD2    SRC_HIGH PIN_D2 1k
RD3    SRC_HIGH PIN_D3 1k
RD4    SRC_HIGH PIN_D4 1k
RD5    SRC_HIGH PIN_D5 1k

.control
set num_threads=1
save i(vload) i(viref)
tran 1n 21u 0 20n

* waveforms for the datasheet
set wr_singlescale wr_vecnames
wrdata range_step.txt i(vload) i(viref)

* final currents, LSB of the range that is settled into
meas tran high_final avg i(vload) from = 10.5u to = 11u
meas tran low_final avg i(vload) from = 20.5u to = 21u
meas tran reference avg i(viref) from = 0.5u to = 1u
let high_lsb = 0.4 * reference
let low_lsb = 0.1 * reference

* last exit from each band, 0 where never crossed
let up_high = 0
let up_low = 0
let down_high = 0
let down_low = 0
let up_above = high_final + high_lsb / 2
let up_below = high_final - high_lsb / 2
let down_above = low_final + low_lsb / 2
let down_below = low_final - low_lsb / 2
meas tran up_high when i(vload) = $&up_above cross = last from = 1u to = 11u
meas tran up_low when i(vload) = $&up_below cross = last from = 1u to = 11u
meas tran down_high when i(vload) = $&down_above cross = last from = 11u to = 21u
meas tran down_low when i(vload) = $&down_below cross = last from = 11u to = 21u

* each change crosses its far edge at least once
if up_low > 0 & down_high > 0
  let up_last = up_low
  if up_high > up_last
    let up_last = up_high
  end
  let down_last = down_high
  if down_low > down_last
    let down_last = down_low
  end
  let t_settle_us = (up_last - 1u) * 1e6
  let t_down = (down_last - 11u) * 1e6
  if t_down > t_settle_us
    let t_settle_us = t_down
  end
  echo "t_settle_us = $&t_settle_us"
else
  echo "range_step: a change never crossed its band"
end
.endc

.end
