* KOMID8 code walk: all 512 states of the whole DAC on transistors

* ------------------------------------------------------------------
* komid8_walk.sp    settled transient walk of both ranges
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice

* As in KOMID's walk, cshunt keeps Newton on the nodes that hold almost
* no charge at a code edge. A capacitor moves no settled value.
.option num_threads=1 method=gear reltol=1e-4 trtol=40 cshunt=10f

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* ------------------------------------------------------------------
* Code walk, 300 ns a code from the operating point at code 0
* ------------------------------------------------------------------

VD0    SRC_D0 0 PULSE(0 {vdd} 300n 1n 1n 299n 600n)
VD1    SRC_D1 0 PULSE(0 {vdd} 600n 1n 1n 599n 1.2u)
VD2    SRC_D2 0 PULSE(0 {vdd} 1.2u 1n 1n 1.199u 2.4u)
VD3    SRC_D3 0 PULSE(0 {vdd} 2.4u 1n 1n 2.399u 4.8u)
VD4    SRC_D4 0 PULSE(0 {vdd} 4.8u 1n 1n 4.799u 9.6u)
VD5    SRC_D5 0 PULSE(0 {vdd} 9.6u 1n 1n 9.599u 19.2u)
VD6    SRC_D6 0 PULSE(0 {vdd} 19.2u 1n 1n 19.199u 38.4u)
VD7    SRC_D7 0 PULSE(0 {vdd} 38.4u 1n 1n 38.399u 76.8u)
VRANGE SRC_RANGE 0 0
RRANGE SRC_RANGE PIN_RANGE 1k
RD0    SRC_D0 PIN_D0 1k
RD1    SRC_D1 PIN_D1 1k
RD2    SRC_D2 PIN_D2 1k
RD3    SRC_D3 PIN_D3 1k
RD4    SRC_D4 PIN_D4 1k
RD5    SRC_D5 PIN_D5 1k
RD6    SRC_D6 PIN_D6 1k
RD7    SRC_D7 PIN_D7 1k

.control
set num_threads=1
set numdgt=12
set wr_singlescale
save i(vload) i(viref)
let supply = @vdd[dc]
shell rm -f sweep.txt walk_low.txt walk_high.txt

* a failed operating point stops the walk instead of being settled
* by a hidden transient
optran 1 1 1 0 1u 0

* low range first, RANGE raised after each walk
foreach range low high
  tran 1n 76.8u 0 50n
  set walk = "$curplot"

  * Each code is read 5 ns before the next edge. At the 127 to 128
  * carry of both ranges that reading is within 0.0004 LSB of the
  * element sums. A failed measure keeps its old value, so each is
  * cleared first and checked after.
  let current = vector(256) * 0
  let reference = vector(256) * 0
  let index = 0
  while index < 256
    let sample = (index + 1) * 300n - 5n
    let at_current = -1
    let at_reference = -1
    meas tran at_current find i(vload) at = $&sample
    meas tran at_reference find i(viref) at = $&sample
    if at_current = -1 or at_reference = -1
      echo "error: $range range code $&index not read"
      quit 1
    end
    let current[index] = at_current
    let reference[index] = at_reference
    let index = index + 1
  end

  setplot new
  let code = vector(256)
  setscale code
  let current = {$walk}.current
  let reference = {$walk}.reference
  wrdata walk_{$range}.txt current reference
  shell tclsh $ROOT/benches/komid8_sweep.tcl $range walk_{$range}.txt sweep.txt

  let full_ua = current[255] * 1e6
  echo "full_{$range}_ua = $&full_ua"
  alter vrange dc = $&const.supply
end
.endc

.end
