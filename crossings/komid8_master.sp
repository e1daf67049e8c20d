* KOMID8 bias master: drain margins of the master slices in both ranges

* ------------------------------------------------------------------
* komid8_master.sp    operating point of the self-biased master
* ------------------------------------------------------------------

.include spice/komid8_bias.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* The master alone sets these margins. Its outputs drive gates only,
* and neither the code nor the output voltage reaches it at DC.
VDD    VDD 0 {vdd}
XBIAS  VDD 0 PIN_IREF PIN_RANGE VBPM RANGEB komid8_bias

* reference, current measured out of the pin
VIREF  PIN_IREF REF 0
XREF   REF 0 komid_reference

VRANGE SRC_RANGE 0 {vdd}
RRANGE SRC_RANGE PIN_RANGE 1k

* Slice r0c0 is fixed and slice r0c1 switched, with their group
* cascodes XCF (drain at VBPM) and XCW (drain at SW, one range-switch
* drop above VBPM). Both groups are read in the low range, and the fixed
* group in the high range, where the switched slices are off.
.control
set num_threads=1
optran 1 1 1 0 1u 0

* high range
op
let count = 0
let count = length(v(pin_iref))
if count <> 1
  echo "error: high range operating point not solved"
  quit 1
end
let rb_high_v = v(vbpm) - v(pin_iref)
let fixed_cascode_margin_high_v = @n.xbias.xcf.nsg13_hv_pmos[vds] - @n.xbias.xcf.nsg13_hv_pmos[vdss]
let fixed_source_margin_high_v = @n.xbias.xsr0c0.nsg13_hv_pmos[vds] - @n.xbias.xsr0c0.nsg13_hv_pmos[vdss]
echo "rb_high_v = $&rb_high_v"
echo "fixed_cascode_margin_high_v = $&fixed_cascode_margin_high_v"
echo "fixed_source_margin_high_v = $&fixed_source_margin_high_v"

* low range
alter vrange dc = 0
op
let count = 0
let count = length(v(pin_iref))
if count <> 1
  echo "error: low range operating point not solved"
  quit 1
end
let rb_low_v = v(vbpm) - v(pin_iref)
let switch_drop_low_v = v(xbias.sw) - v(vbpm)
let fixed_cascode_margin_low_v = @n.xbias.xcf.nsg13_hv_pmos[vds] - @n.xbias.xcf.nsg13_hv_pmos[vdss]
let fixed_source_margin_low_v = @n.xbias.xsr0c0.nsg13_hv_pmos[vds] - @n.xbias.xsr0c0.nsg13_hv_pmos[vdss]
let switched_cascode_margin_low_v = @n.xbias.xcw.nsg13_hv_pmos[vds] - @n.xbias.xcw.nsg13_hv_pmos[vdss]
let switched_source_margin_low_v = @n.xbias.xsr0c1.nsg13_hv_pmos[vds] - @n.xbias.xsr0c1.nsg13_hv_pmos[vdss]
echo "rb_low_v = $&rb_low_v"
echo "switch_drop_low_v = $&switch_drop_low_v"
echo "fixed_cascode_margin_low_v = $&fixed_cascode_margin_low_v"
echo "fixed_source_margin_low_v = $&fixed_source_margin_low_v"
echo "switched_cascode_margin_low_v = $&switched_cascode_margin_low_v"
echo "switched_source_margin_low_v = $&switched_source_margin_low_v"
.endc

.end
