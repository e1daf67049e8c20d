* KOMID unit array: bit weights, unit current and output resistance

* ------------------------------------------------------------------
* array.sp    unit-array block bench, one bit at a time
* ------------------------------------------------------------------

.include spice/komid_bias.spice
.include spice/komid_filter.spice
.include spice/komid_steer.spice
.include spice/komid_driver.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------
* Array with its own bias, filters, switches and drivers
* ------------------------------------------------------------------

VDD    VDD 0 {vdd}
XBIAS  VDD 0 IREF PIN_RANGE VBPM RANGEB komid_bias
XFBP   VDD 0 VBPM VBP RANGEB komid_filter cw=58u cl=58u rl=10u
XFCP   VDD 0 IREF VCP RANGEB komid_filter cw=40u cl=40u rl=10u
XDUT   VDD 0 VBP VCP C0 C1 C2 C3 C4 C5 komid_array
XSTEER VDD C0 C1 C2 C3 C4 C5 GP0 GP1 GP2 GP3 GP4 GP5
+      GN0 GN1 GN2 GN3 GN4 GN5 IOUT 0 komid_steer
XDRV0  VDD 0 PIN_D0 GP0 GN0 komid_driver k=1
XDRV1  VDD 0 PIN_D1 GP1 GN1 komid_driver k=1
XDRV2  VDD 0 PIN_D2 GP2 GN2 komid_driver k=1
XDRV3  VDD 0 PIN_D3 GP3 GN3 komid_driver k=1
XDRV4  VDD 0 PIN_D4 GP4 GN4 komid_driver k=2
XDRV5  VDD 0 PIN_D5 GP5 GN5 komid_driver k=4

* reference, current measured out of the pin
VIREF  IREF REF 0
XREF   REF 0 komid_reference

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
save i(vout) i(viref)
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
    let error = abs((alone - zero) / unit - weight)
    echo "array: range $range bit $&bit error $&error LSB"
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
  alter vrange dc = $&const.supply
end

echo "bit_error_lsb = $worst"
.endc

.end
