* KOMID unit array: bit weights, unit current, output and pin resistance

* ------------------------------------------------------------------
* array.sp    unit-array block bench, one bit at a time
* ------------------------------------------------------------------

.include spice/komid_top.spice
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
VOUT   IOUT 0 1.0

* code and range pins, set by alter between operating points
VD0    SRC_D0 0 0
VD1    SRC_D1 0 0
VD2    SRC_D2 0 0
VD3    SRC_D3 0 0
VD4    SRC_D4 0 0
VD5    SRC_D5 0 0
VRANGE SRC_RANGE 0 0
RRANGE SRC_RANGE PIN_RANGE 1k
RD0    SRC_D0 PIN_D0 1k
RD1    SRC_D1 PIN_D1 1k
RD2    SRC_D2 PIN_D2 1k
RD3    SRC_D3 PIN_D3 1k
RD4    SRC_D4 PIN_D4 1k
RD5    SRC_D5 PIN_D5 1k

* ------------------------------------------------------------------
* Operating points of each range
* ------------------------------------------------------------------

* Every figure comes from operating points. The filtered gate lines
* recover from a code or output step with a time constant of 0.35 to
* 0.5 us, and a transient read 250 ns after each step put the output
* resistance 33 to 56 times low and the bits up to 0.0013 LSB off.

.control
set num_threads=1
save i(vout) i(viref) v(iref)
let supply = @vdd[dc]

* With optran off, an operating point that Newton, gmin and source
* stepping all miss stops with an error. Otherwise ngspice would settle
* it by a hidden transient and return that as the DC solution.
optran 1 1 1 0 1u 0

* worst bit kept in a shell variable, which outlives each analysis plot
set worst = 0

* low range first, RANGE raised after the first range
foreach range low high

  * A failed operating point leaves its plot's vectors empty, so each
  * point appends its vector length to solved, one digit a point.
  set solved = ""

  * code 0 and code 63, output at 1.0 V
  op
  set zero = "$curplot"
  let count = length(i(vout))
  set solved = "$solved$&count"
  foreach bit 0 1 2 3 4 5
    alter vd$bit dc = $&const.supply
  end
  op
  set full = "$curplot"
  let count = length(i(vout))
  set solved = "$solved$&count"

  * code 63, output at 0 V and 1.5 V
  alter vout dc = 0
  op
  set full_out_low = "$curplot"
  let count = length(i(vout))
  set solved = "$solved$&count"
  alter vout dc = 1.5
  op
  set full_out_high = "$curplot"
  let count = length(i(vout))
  set solved = "$solved$&count"
  alter vout dc = 1.0
  foreach bit 0 1 2 3 4 5
    alter vd$bit dc = 0
  end

  * each bit alone
  set alone = ( )
  foreach bit 0 1 2 3 4 5
    alter vd$bit dc = $&const.supply
    op
    set alone = ( $alone $curplot )
    let count = length(i(vout))
    set solved = "$solved$&count"
    alter vd$bit dc = 0
  end

  * code 0 with 1 uA more drawn out of the IREF pin
  alter iprobe dc = 1u
  op
  set probe = "$curplot"
  let count = length(i(vout))
  set solved = "$solved$&count"
  alter iprobe dc = 0

  strcmp unsolved "$solved" 11111111111
  if $unsolved <> 0
    echo "error: $range range, operating points solved $solved of 11111111111"
    quit 1
  end

  * each bit against 2^b units of code 63
  let unit = ({$full}.i(vout) - {$zero}.i(vout)) / 63
  let weight = 1
  let bit = 0
  foreach point $alone
    let signed = ({$point}.i(vout) - {$zero}.i(vout)) / unit - weight
    let error = abs(signed)
    echo "bit{$&bit}_{$range}_lsb = $&signed"
    let previous = $worst
    if error > previous
      set worst = "$&error"
    end
    let weight = weight * 2
    let bit = bit + 1
  end

  * unit current, and output resistance over 0 V to 1.5 V
  let unit_ua = unit * 1e6
  let unit_iref = unit / {$full}.i(viref)
  let rout_mohm = 1.5 / ({$full_out_low}.i(vout) - {$full_out_high}.i(vout)) * 1e-6
  echo "unit_ua_$range = $&unit_ua"
  echo "unit_iref_$range = $&unit_iref"
  echo "rout_mohm_$range = $&rout_mohm"

  * IREF pin as a voltage below VDD behind a resistance
  let pin_ohms = ({$zero}.v(iref) - {$probe}.v(iref)) / ({$probe}.i(viref) - {$zero}.i(viref))
  let pin_ua = {$zero}.i(viref) * 1e6
  let drop = const.supply - {$zero}.v(iref)
  echo "pin_drop_v_$range = $&drop"
  echo "pin_ua_$range = $&pin_ua"
  echo "pin_ohms_$range = $&pin_ohms"

  alter vrange dc = $&const.supply
end

echo "bit_error_lsb = $worst"
.endc

.end
