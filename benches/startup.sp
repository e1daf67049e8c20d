* KOMID start-up: power-up into a transistor reference sink

* ------------------------------------------------------------------
* startup.sp    power-up settling and lowest well voltages
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* supply ramps from zero in 10 us, no operating point
VDD   VDD 0 PWL(0 0 10u {vdd})
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XSINK REF VDD 0 komid_sink

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* code 63, pins follow VDD through 1 kOhm
RD0   VDD PIN_D0 1k
RD1   VDD PIN_D1 1k
RD2   VDD PIN_D2 1k
RD3   VDD PIN_D3 1k
RD4   VDD PIN_D4 1k
RD5   VDD PIN_D5 1k

* RANGE high for the first power-up, low for the second
RHIGH VDD PIN_RANGE 1k
RLOW  PIN_RANGE 0 1g

* copy of the sink on a steady supply, for its output resistance and capacitance
VCHECK CHECK_VDD 0 {vdd}
VPROBE PROBE 0 1.5 ac 1
XCHECK PROBE CHECK_VDD 0 komid_sink

.control
set num_threads=1

* ------------------------------------------------------------------
* Sink over the IREF pin range
* ------------------------------------------------------------------

save i(vprobe) v(probe)
dc vprobe 1.1 2.5 10m
let sink_ua = -1e6 * i(vprobe)
let slope = deriv(-i(vprobe)) / deriv(v(probe))
let sink_rout_mohm = 1e-6 / vecmax(slope)
let sink_low_ua = vecmin(sink_ua)
let sink_high_ua = vecmax(sink_ua)
echo "sink_rout_mohm = $&sink_rout_mohm"
echo "sink_low_ua = $&sink_low_ua"
echo "sink_high_ua = $&sink_high_ua"

* Vectors die with their plot, so figures kept across analyses are variables.
set sink_cap = 0
foreach bias 1.1 1.5 2.0 2.5
  alter vprobe dc = $bias
  ac lin 1 1meg 1meg
  let cap_ff = 1e15 * imag(-i(vprobe)) / (2 * pi * 1meg)
  let previous = $sink_cap
  if cap_ff > previous
    set sink_cap = "$&cap_ff"
  end
end
echo "sink_cap_ff = $sink_cap"

* ------------------------------------------------------------------
* Power-up, high range then low range
* ------------------------------------------------------------------

save v(vdd) i(vload) i(viref) v(pin_iref) v(xdut.vbpm) v(xdut.vbp) v(xdut.vcp)
set wr_singlescale wr_vecnames
set iref_min = 10
set vbpm_min = 10
set vcp_forward = -10

foreach weight 0.4 0.1
  set range = high
  if $weight < 0.2
    set range = low
    alter rhigh 1g
    alter rlow 1k
  end
  tran 10n 32u 0 50n uic
  wrdata startup_$range v(vdd) i(vload) i(viref) v(pin_iref) v(xdut.vbpm) v(xdut.vbp) v(xdut.vcp)

  * final current over the last microsecond, checked against the one before
  meas tran final avg i(vload) from = 31u to = 32u
  meas tran before avg i(vload) from = 30u to = 31u
  meas tran reference avg i(viref) from = 31u to = 32u
  let band = 0.5 * $weight * reference
  let drift = abs(final - before) / band
  if drift > 0.2
    echo "ERROR: the $range range still moves by $&drift of the band at the end"
    quit 1
  end

  * last exit from the band
  let current = i(vload)
  let index = length(current) - 1
  let last = -1
  while index > 0
    if last < 0
      if abs(current[index] - final) > band
        let last = index
      end
    end
    let index = index - 1
  end
  if last < 0
    echo "ERROR: the $range range output never leaves the band"
    quit 1
  end
  let after = last + 1
  let error_last = abs(current[last] - final)
  let error_after = abs(current[after] - final)
  let fraction = (error_last - band) / (error_last - error_after)
  let t_exit = time[last] + fraction * (time[after] - time[last])
  let supply_exit = v(vdd)[last] + fraction * (v(vdd)[after] - v(vdd)[last])

  * from VDD at 3.0 V on its ramp, zero if settled before
  let top = v(vdd)[length(v(vdd)) - 1]
  let t_start = 10u * 3.0 / top
  let t_settle_us = 1e6 * (t_exit - t_start)
  if t_settle_us < 0
    let t_settle_us = 0
  end
  let final_ua = 1e6 * final
  echo "final_{$range}_ua = $&final_ua"
  echo "settled_{$range}_vdd = $&supply_exit"
  echo "t_{$range}_us = $&t_settle_us"

  * lowest IREF pin, the VCP filter well, and VBPM, the VBP filter well
  let low = vecmin(v(pin_iref))
  let previous = $iref_min
  if low < previous
    set iref_min = "$&low"
  end
  let low = vecmin(v(xdut.vbpm))
  let previous = $vbpm_min
  if low < previous
    set vbpm_min = "$&low"
  end

  * VCP filter's drain junctions against their well
  let high = vecmax(v(xdut.vcp) - v(pin_iref))
  let previous = $vcp_forward
  if high > previous
    set vcp_forward = "$&high"
  end
end

echo "iref_min_v = $iref_min"
echo "vbpm_min_v = $vbpm_min"
echo "vcp_forward_v = $vcp_forward"
.endc

.end
