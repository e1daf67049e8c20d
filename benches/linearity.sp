* KOMID linearity: DC code sweep in both ranges

* ------------------------------------------------------------------
* linearity.sp    DC code sweep of both ranges
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* pins through 1 kOhm, bits decoded from the swept code
.func bitof(c, w) = floor(c / w + 0.5 / w) - 2 * floor(floor(c / w + 0.5 / w) / 2)
VCODE  CODE 0 0
BD0    SRC_D0 0 V = {vdd} * bitof(v(CODE), 1)
BD1    SRC_D1 0 V = {vdd} * bitof(v(CODE), 2)
BD2    SRC_D2 0 V = {vdd} * bitof(v(CODE), 4)
BD3    SRC_D3 0 V = {vdd} * bitof(v(CODE), 8)
BD4    SRC_D4 0 V = {vdd} * bitof(v(CODE), 16)
BD5    SRC_D5 0 V = {vdd} * bitof(v(CODE), 32)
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
save i(vload) i(viref)
let supply = @vdd[dc]
shell rm -f sweep.txt

* low range first, RANGE raised after each sweep
foreach range low high
  dc vcode 0 63 1
  let iout = i(vload)
  let iref = i(viref)
  let code = 0
  while code < 64
    let current = iout[code]
    let reference = iref[code]
    echo "$range $&code $&current $&reference" >> sweep.txt
    let code = code + 1
  end
  alter vrange dc = $&const.supply
end
.endc

.end
