* KOMID headroom: compliance voltage of the high-range full scale

* ------------------------------------------------------------------
* headroom.sp    output compliance voltage, fine DC sweep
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
save i(vout) i(viref) v(iout) v(xdut.c5)

* 5 mV steps up to the supply
let top = @vdd[dc]
dc vout 0 $&top 5m
let vout = v(iout)
let iout = i(vout)
let iref = i(viref)

set wr_singlescale wr_vecnames
wrdata headroom.txt iout iref

* band of 0.5 LSB about the current at 0 V
let lsb = 0.4 * iref[0]
let band = 0.5 * lsb
let error = abs(iout - iout[0])
let points = length(iout)

* first point outside the band, edge interpolated from the one before
let index = 0
let found = 0
while index < points
  if found = 0
    if error[index] > band
      let found = index
    end
  end
  let index = index + 1
end

if found = 0
  echo "ERROR: the full-scale current stays within 0.5 LSB up to the supply"
  quit 1
end

let below = found - 1
let fraction = (band - error[below]) / (error[found] - error[below])
let edge_v = vout[below] + fraction * (vout[found] - vout[below])
let edge_ua = 1e6 * (iout[below] + fraction * (iout[found] - iout[below]))
let compliance_v = top - edge_v

* split at the edge, slices of bit 5 and its switch
let bit_v = v(xdut.c5)[below] + fraction * (v(xdut.c5)[found] - v(xdut.c5)[below])
let slices_v = top - bit_v
let switch_v = bit_v - edge_v

let fs_ua = 1e6 * iout[0]
let lsb_ua = 1e6 * lsb
echo "fs_ua = $&fs_ua"
echo "lsb_ua = $&lsb_ua"
echo "edge_v = $&edge_v"
echo "edge_ua = $&edge_ua"
echo "slices_v = $&slices_v"
echo "switch_v = $&switch_v"
echo "compliance_v = $&compliance_v"
.endc

.end
