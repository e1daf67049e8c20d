* KOMID unit array: VDD drop to the slice sources at full scale

* ------------------------------------------------------------------
* vdd_drop.sp    array alone with wire resistance, both ranges
* ------------------------------------------------------------------

.option num_threads=1

VDD   VDD 0 {vdd}
VPIN  VDD PIN 0
XDUT  PIN 0 VBP VCP BIT BIT BIT BIT BIT BIT komid_array

* gates from ideal sources, every bit on at 1.0 V
VVBP  VBP 0 {vdd - 0.9}
VVCP  VCP 0 {vdd - 1.8}
VBIT  BIT 0 1.0

.control
set num_threads=1

* VBP for 63 uA and 252 uA in the array, kept as shell variables,
* which outlive the sweep's plot
dc vvbp 1.0 3.0 0.002
meas dc vbp_low  when i(vpin)=63u  fall=1
meas dc vbp_high when i(vpin)=252u fall=1
set gate_low  = "$&vbp_low"
set gate_high = "$&vbp_high"

* one operating point a range
alter vvbp dc = $gate_low
op
print i(vpin)
print all > drop_low.txt
alter vvbp dc = $gate_high
op
print i(vpin)
print all > drop_high.txt
.endc

.end
