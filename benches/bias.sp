* KOMID bias master: range ratio of its mirror at 10 uA

* ------------------------------------------------------------------
* bias.sp    bias master block bench, probe slices in each range
* ------------------------------------------------------------------

.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

VDD    VDD 0 {vdd}
XDUT   VDD 0 IREF PIN_RANGE VBPM RANGEB komid_bias

* bench reference sunk out of the IREF pin
XREF   IREF 0 komid_reference

* Eight probe slices, sized and biased as array slices with their
* drains at 1.5 V. Each is its own instance with its own mismatch, so
* their sum averages it as the array's slices do, and the ratio is the
* master's.
XPS1   PROBE_MID1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC1   PROBE IREF PROBE_MID1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS2   PROBE_MID2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC2   PROBE IREF PROBE_MID2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS3   PROBE_MID3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC3   PROBE IREF PROBE_MID3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS4   PROBE_MID4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC4   PROBE IREF PROBE_MID4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS5   PROBE_MID5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC5   PROBE IREF PROBE_MID5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS6   PROBE_MID6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC6   PROBE IREF PROBE_MID6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS7   PROBE_MID7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC7   PROBE IREF PROBE_MID7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XPS8   PROBE_MID8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XPC8   PROBE IREF PROBE_MID8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
VPROBE PROBE 0 1.5

* range pin, set by alter between operating points
VRANGE PIN_RANGE 0 0

* ------------------------------------------------------------------
* Operating point of each range
* ------------------------------------------------------------------

.control
set num_threads=1
save i(vprobe) v(vbpm) v(iref)
let supply = @vdd[dc]

* With optran off, an operating point that Newton, gmin and source
* stepping all miss stops with an error rather than a hidden transient.
optran 1 1 1 0 1u 0

* A failed operating point leaves its plot's vectors empty, so each
* point appends its vector length to solved.
set solved = ""
op
set low = "$curplot"
let count = length(i(vprobe))
set solved = "$solved$&count"
alter vrange dc = $&const.supply
op
set high = "$curplot"
let count = length(i(vprobe))
set solved = "$solved$&count"

strcmp unsolved "$solved" 11
if $unsolved <> 0
  echo "error: operating points solved $solved of 11"
  quit 1
end

let low_ua = {$low}.i(vprobe) * 1e6
let high_ua = {$high}.i(vprobe) * 1e6
let ratio = {$high}.i(vprobe) / {$low}.i(vprobe)
let vbpm_low = const.supply - {$low}.v(vbpm)
let vbpm_high = const.supply - {$high}.v(vbpm)
echo "probe_low_ua = $&low_ua"
echo "probe_high_ua = $&high_ua"
echo "vsg_low_v = $&vbpm_low"
echo "vsg_high_v = $&vbpm_high"
echo "range_ratio = $&ratio"
.endc

.end
