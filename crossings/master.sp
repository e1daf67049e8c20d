* KOMID bias master: drain margins of the master slices in both ranges

* ------------------------------------------------------------------
* master.sp    operating point of the self-biased master
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* code 63 into 1.5 V, the top of the output range
VOUT  IOUT 0 1.5
VCODE SRC_CODE 0 {vdd}
RD0   SRC_CODE PIN_D0 1k
RD1   SRC_CODE PIN_D1 1k
RD2   SRC_CODE PIN_D2 1k
RD3   SRC_CODE PIN_D3 1k
RD4   SRC_CODE PIN_D4 1k
RD5   SRC_CODE PIN_D5 1k
VRANGE SRC_RANGE 0 {vdd}
RRANGE SRC_RANGE PIN_RANGE 1k

* Slice 0 stands for the master. Its cascode (drain at VBPM, gate at the
* IREF pin) and its source device are read in each range. Slice 5 is read
* in the low range as well, because the switched cascodes' drains sit at
* SW, one range-switch drop above VBPM.
.control
set num_threads=1

* high range
op
let pin_high_v = v(pin_iref)
let rb_high_v = v(xdut.vbpm) - v(pin_iref)
let cascode_room_high_v = @n.xdut.xbias.xc0.nsg13_hv_pmos[vth] - rb_high_v
let cascode_margin_high_v = @n.xdut.xbias.xc0.nsg13_hv_pmos[vds] - @n.xdut.xbias.xc0.nsg13_hv_pmos[vdss]
let source_margin_high_v = @n.xdut.xbias.xs0.nsg13_hv_pmos[vds] - @n.xdut.xbias.xs0.nsg13_hv_pmos[vdss]
echo "pin_high_v = $&pin_high_v"
echo "rb_high_v = $&rb_high_v"
echo "cascode_room_high_v = $&cascode_room_high_v"
echo "cascode_margin_high_v = $&cascode_margin_high_v"
echo "source_margin_high_v = $&source_margin_high_v"

* low range
alter vrange dc = 0
op
let pin_low_v = v(pin_iref)
let rb_low_v = v(xdut.vbpm) - v(pin_iref)
let cascode_room_low_v = @n.xdut.xbias.xc0.nsg13_hv_pmos[vth] - rb_low_v
let cascode_margin_low_v = @n.xdut.xbias.xc0.nsg13_hv_pmos[vds] - @n.xdut.xbias.xc0.nsg13_hv_pmos[vdss]
let source_margin_low_v = @n.xdut.xbias.xs0.nsg13_hv_pmos[vds] - @n.xdut.xbias.xs0.nsg13_hv_pmos[vdss]
let switch_drop_low_v = v(xdut.xbias.sw) - v(xdut.vbpm)
let switched_cascode_margin_low_v = @n.xdut.xbias.xc5.nsg13_hv_pmos[vds] - @n.xdut.xbias.xc5.nsg13_hv_pmos[vdss]
let switched_source_margin_low_v = @n.xdut.xbias.xs5.nsg13_hv_pmos[vds] - @n.xdut.xbias.xs5.nsg13_hv_pmos[vdss]
echo "pin_low_v = $&pin_low_v"
echo "rb_low_v = $&rb_low_v"
echo "cascode_room_low_v = $&cascode_room_low_v"
echo "cascode_margin_low_v = $&cascode_margin_low_v"
echo "source_margin_low_v = $&source_margin_low_v"
echo "switch_drop_low_v = $&switch_drop_low_v"
echo "switched_cascode_margin_low_v = $&switched_cascode_margin_low_v"
echo "switched_source_margin_low_v = $&switched_source_margin_low_v"
.endc

.end
