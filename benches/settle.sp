* KOMID settling: high range, code 31 to 32 and back

* ------------------------------------------------------------------
* settle.sp    major-carry settling into the bench load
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

* high range; code 31 until 1 us, 32 until 3 us, then 31 again
VHIGH  SRC_HIGH 0 {vdd}
VLOW   SRC_LOW 0 PULSE({vdd} 0 1u 1n 1n 2u)
VMSB   SRC_MSB 0 PULSE(0 {vdd} 1u 1n 1n 2u)
RRANGE SRC_HIGH PIN_RANGE 1k
RD0    SRC_LOW PIN_D0 1k
RD1    SRC_LOW PIN_D1 1k
RD2    SRC_LOW PIN_D2 1k
RD3    SRC_LOW PIN_D3 1k
RD4    SRC_LOW PIN_D4 1k
RD5    SRC_MSB PIN_D5 1k

.control
set num_threads=1
save i(vload) i(viref)
tran 0.1n 5u 0 5n

* waveforms for the datasheet
set wr_singlescale wr_vecnames
wrdata settle.txt i(vload) i(viref)

* final currents and the high range's LSB
meas tran up_final avg i(vload) from = 2.8u to = 3u
meas tran down_final avg i(vload) from = 4.8u to = 5u
meas tran reference avg i(viref) from = 0.8u to = 1u
let lsb = 0.4 * reference

* last exit from the band on either side, 0 where never crossed
let up_high = 0
let up_low = 0
let down_high = 0
let down_low = 0
let up_above = up_final + lsb / 2
let up_below = up_final - lsb / 2
let down_above = down_final + lsb / 2
let down_below = down_final - lsb / 2
meas tran up_high when i(vload) = $&up_above cross = last from = 1u to = 3u
meas tran up_low when i(vload) = $&up_below cross = last from = 1u to = 3u
meas tran down_high when i(vload) = $&down_above cross = last from = 3u to = 5u
meas tran down_low when i(vload) = $&down_below cross = last from = 3u to = 5u

* each step crosses its far edge at least once
if up_low > 0 & down_high > 0
  let up_last = up_low
  if up_high > up_last
    let up_last = up_high
  end
  let down_last = down_high
  if down_low > down_last
    let down_last = down_low
  end
  let t_settle_ns = (up_last - 1u) * 1e9
  let t_settle_down_ns = (down_last - 3u) * 1e9
  echo "t_settle_ns = $&t_settle_ns"
  echo "t_settle_down_ns = $&t_settle_down_ns"
else
  echo "settle: a step never crossed its band"
end
.endc

.end
