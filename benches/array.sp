* KOMID unit array: bit weights, unit current, output and pin resistance

* ------------------------------------------------------------------
* array.sp    unit-array block bench, one bit at a time
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include spice/komid_bias.spice
.include spice/komid_filter.spice
.include spice/komid_steer.spice
.include spice/komid_driver.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------
* Array inside the whole DAC
* ------------------------------------------------------------------

VDD    VDD 0 {vdd}
XDUT   VDD 0 IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF  IREF REF 0
XREF   REF 0 komid_reference
IPROBE REF 0 0

* output held by a source in place of the load
VOUT   IOUT 0 PWL(0 1.0 2.4u 1.0 2.401u 0 2.7u 0 2.701u 1.5)

* ------------------------------------------------------------------
* Codes 0, 1, 2, 4, 8, 16, 32, then 63 at 1.0 V, 0 V and 1.5 V
* ------------------------------------------------------------------

* 300 ns a state, bit b alone from (b + 1) x 300 ns, all bits from 2.1 us
VD0    SRC_D0 0 PWL(0 0 0.3u 0 0.301u {vdd} 0.6u {vdd} 0.601u 0 2.1u 0 2.101u {vdd})
VD1    SRC_D1 0 PWL(0 0 0.6u 0 0.601u {vdd} 0.9u {vdd} 0.901u 0 2.1u 0 2.101u {vdd})
VD2    SRC_D2 0 PWL(0 0 0.9u 0 0.901u {vdd} 1.2u {vdd} 1.201u 0 2.1u 0 2.101u {vdd})
VD3    SRC_D3 0 PWL(0 0 1.2u 0 1.201u {vdd} 1.5u {vdd} 1.501u 0 2.1u 0 2.101u {vdd})
VD4    SRC_D4 0 PWL(0 0 1.5u 0 1.501u {vdd} 1.8u {vdd} 1.801u 0 2.1u 0 2.101u {vdd})
VD5    SRC_D5 0 PWL(0 0 1.8u 0 1.801u {vdd} 2.1u {vdd} 2.101u {vdd})
VRANGE SRC_RANGE 0 0
RRANGE SRC_RANGE PIN_RANGE 1k
RD0    SRC_D0 PIN_D0 1k
RD1    SRC_D1 PIN_D1 1k
RD2    SRC_D2 PIN_D2 1k
RD3    SRC_D3 PIN_D3 1k
RD4    SRC_D4 PIN_D4 1k
RD5    SRC_D5 PIN_D5 1k

.control
set num_threads=1
save i(vout) i(viref) v(iref)
let supply = @vdd[dc]

* worst bit kept in a shell variable, which outlives each analysis plot
set worst = 0

* low range first, RANGE raised after the first walk
foreach range low high
  tran 1n 3u 0 10n

  * current out of IOUT over the last 50 ns of each state
  meas tran zero avg i(vout) from = 0.25u to = 0.3u
  meas tran full avg i(vout) from = 2.35u to = 2.4u
  meas tran full_out_low avg i(vout) from = 2.65u to = 2.7u
  meas tran full_out_high avg i(vout) from = 2.95u to = 3u
  meas tran reference avg i(viref) from = 2.35u to = 2.4u
  let unit = (full - zero) / 63

  * each bit against 2^b units of code 63
  let weight = 1
  let bit = 0
  while bit < 6
    let start = (bit + 1) * 300n + 250n
    let stop = start + 50n
    meas tran alone avg i(vout) from = $&start to = $&stop
    let signed = (alone - zero) / unit - weight
    let error = abs(signed)
    echo "bit{$&bit}_{$range}_lsb = $&signed"
    let previous = $worst
    if error > previous
      set worst = "$&error"
    end
    let weight = weight * 2
    let bit = bit + 1
  end

  let unit_ua = unit * 1e6
  let unit_iref = unit / reference
  let rout_mohm = 1.5 / (full_out_low - full_out_high) * 1e-6
  echo "unit_ua_$range = $&unit_ua"
  echo "unit_iref_$range = $&unit_iref"
  echo "rout_mohm_$range = $&rout_mohm"

  * IREF pin at code 0, then with 1 uA more drawn out of it
  op
  set pin_volts = "$&v(iref)"
  set pin_amps = "$&i(viref)"
  alter iprobe dc = 1u
  op
  let pin_ohms = ($pin_volts - v(iref)) / (i(viref) - $pin_amps)
  let pin_ua = $pin_amps * 1e6
  let drop = const.supply - $pin_volts
  echo "pin_drop_v_$range = $&drop"
  echo "pin_ua_$range = $&pin_ua"
  echo "pin_ohms_$range = $&pin_ohms"
  alter iprobe dc = 0
  alter vrange dc = $&const.supply
end

echo "bit_error_lsb = $worst"
.endc

.end
