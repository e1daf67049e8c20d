* KOMID linearity: settled code walk in both ranges

* ------------------------------------------------------------------
* linearity.sp    static transfer curve of both ranges
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1
* Gear integration: with the trapezoidal rule one mismatch sample at
* fast_hot failed to converge on the filter's inner node at the 31 to 32
* step (design notes, section 2)
* cshunt puts 10 fF from every node to ground. A capacitor moves no
* settled value, and the walk reads only settled currents; it keeps
* Newton on the nodes that hold almost no charge at a code edge, so the
* walk can take a looser truncation error (trtol 40) and 50 ns steps in
* half the iterations (design note 2.10).
.option method=gear trtol=40 cshunt=10f

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* code walk from the operating point at code 0, 300 ns a code
* A DC sweep stalls ngspice at every code change with these devices,
* so each code is held until the output is static instead.
VD0    SRC_D0 0 PULSE(0 {vdd} 300n 1n 1n 299n 600n)
VD1    SRC_D1 0 PULSE(0 {vdd} 600n 1n 1n 599n 1.2u)
VD2    SRC_D2 0 PULSE(0 {vdd} 1.2u 1n 1n 1.199u 2.4u)
VD3    SRC_D3 0 PULSE(0 {vdd} 2.4u 1n 1n 2.399u 4.8u)
VD4    SRC_D4 0 PULSE(0 {vdd} 4.8u 1n 1n 4.799u 9.6u)
VD5    SRC_D5 0 PULSE(0 {vdd} 9.6u 1n 1n 9.599u 19.2u)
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

* low range first, RANGE raised after each walk
foreach range low high
  tran 1n 19.2u 0 50n
  let code = 0
  while code < 64
    let sample = (code + 1) * 300n - 5n
    meas tran current find i(vload) at = $&sample
    meas tran reference find i(viref) at = $&sample
    echo "$range $&code $&current $&reference" >> sweep.txt
    let code = code + 1
  end
  alter vrange dc = $&const.supply
end
.endc

.end
