* KOMID8 supply current: high range, full scale

* ------------------------------------------------------------------
* komid8_supply.sp    VDD current at full scale from a transient
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice
.include benches/komid8_stack_nodes.spice

.option num_threads=1 method=gear reltol=1e-4

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* high range, code 255, pins from their own source through 1 kOhm
VHIGH  SRC_HIGH 0 {vdd}
RRANGE SRC_HIGH PIN_RANGE 1k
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

save i(vdd) i(vload) i(viref)
tran 1n 2u 0 20n
meas tran idd avg i(vdd) from = 1u to = 2u
meas tran iout avg i(vload) from = 1u to = 2u
meas tran iref avg i(viref) from = 1u to = 2u
let idd_ua = -idd * 1e6
let fs_iref = iout / iref
echo "idd_ua = $&idd_ua"
echo "fs_iref = $&fs_iref"
.endc

.end
