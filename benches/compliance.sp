* KOMID compliance: high range full scale against forced output

* ------------------------------------------------------------------
* compliance.sp    full-scale current over the output range
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* output forced in place of the load
VOUT  IOUT 0 0

* high range, code 63, pins through 1 kOhm
VHIGH SRC_HIGH 0 {vdd}
RRANGE SRC_HIGH PIN_RANGE 1k
RD0    SRC_HIGH PIN_D0 1k
RD1    SRC_HIGH PIN_D1 1k
RD2    SRC_HIGH PIN_D2 1k
RD3    SRC_HIGH PIN_D3 1k
RD4    SRC_HIGH PIN_D4 1k
RD5    SRC_HIGH PIN_D5 1k

.control
set num_threads=1
save i(vout) i(viref)
dc vout 0 1.5 0.1
let iout = -i(vout)

* sweep for the datasheet
set wr_singlescale wr_vecnames
wrdata compliance.txt iout i(viref)

let lsb = 0.4 * mean(i(viref))
let fs_change_lsb = (vecmax(iout) - vecmin(iout)) / lsb
echo "fs_change_lsb = $&fs_change_lsb"
.endc

.end
