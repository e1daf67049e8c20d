* KOMID8 compliance: output current against forced output voltage

* ------------------------------------------------------------------
* komid8_compliance.sp    full-scale current over the output range
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice
.include benches/komid8_stack_nodes.spice

* KLU in place of ngspice's default sparse solver gives the same
* solution with a third of the factor time.
.option num_threads=1 klu

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* output forced in place of the load
VOUT  IOUT 0 0

* High range and code 255 first, then low range and code 127 through
* VSET. At the partial code the dump-side switches of segments 8 to 15
* are off with IOUT on their drains. Pins through 1 kOhm.
VHIGH  SRC_HIGH 0 {vdd}
VSET   SRC_SET 0 {vdd}
RRANGE SRC_SET PIN_RANGE 1k
RD0    SRC_HIGH PIN_D0 1k
RD1    SRC_HIGH PIN_D1 1k
RD2    SRC_HIGH PIN_D2 1k
RD3    SRC_HIGH PIN_D3 1k
RD4    SRC_HIGH PIN_D4 1k
RD5    SRC_HIGH PIN_D5 1k
RD6    SRC_HIGH PIN_D6 1k
RD7    SRC_SET PIN_D7 1k

.control
set num_threads=1

* a failed operating point stops the run instead of being settled
* by a hidden transient
optran 1 1 1 0 1u 0

save i(vout) i(viref)
dc vout 0 1.5 0.1
let iout = i(vout)
let iref = i(viref)

* sweep for the datasheet
set wr_singlescale wr_vecnames
wrdata compliance.txt iout iref

* A point that fails to converge ends the sweep early, and a point that
* converges to a dead bias reads far from full scale: both are refused.
let points = length(iout)
if points < 16
  echo "ERROR: compliance: the sweep stopped after $&points of 16 points"
  quit 1
end
let ratio = iout / iref
let ratio_low = vecmin(ratio)
let ratio_high = vecmax(ratio)
if ratio_low < 24 | ratio_high > 27
  echo "ERROR: compliance: full scale of $&ratio_low to $&ratio_high x IREF, not near 25.5"
  quit 1
end

let lsb = 0.1 * mean(iref)
let fs_change_lsb = (vecmax(iout) - vecmin(iout)) / lsb
echo "fs_change_lsb = $&fs_change_lsb"

* low range, code 127
alter vset dc = 0
dc vout 0 1.5 0.1
let iout = i(vout)
let iref = i(viref)
wrdata compliance_partial.txt iout iref

let points = length(iout)
if points < 16
  echo "ERROR: compliance: the code 127 sweep stopped after $&points of 16 points"
  quit 1
end
let ratio = iout / iref
let ratio_low = vecmin(ratio)
let ratio_high = vecmax(ratio)
if ratio_low < 3.0 | ratio_high > 3.35
  echo "ERROR: compliance: code 127 of $&ratio_low to $&ratio_high x IREF, not near 3.175"
  quit 1
end

let lsb = 0.025 * mean(iref)
let partial_change_lsb = (vecmax(iout) - vecmin(iout)) / lsb
echo "partial_change_lsb = $&partial_change_lsb"
.endc

.end
