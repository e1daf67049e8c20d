* KOMID gate filters: gate-source voltage held through the supply step

* ------------------------------------------------------------------
* filter.sp    each gate filter alone, VDD 3.0 V to 3.3 V
* ------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

* the step is fixed by the specification, whatever the corner's supply
VDD   VDD 0 PWL(0 3.0 2u 3.0 2.1u 3.3 6u 3.3)

* ------------------------------------------------------------------
* Master-like input, one for each filter
* ------------------------------------------------------------------

* The low range's source slices as one diode, the self-bias resistor
* and the reference. VBPM feeds the VBP filter and the IREF node the
* VCP filter, as at the top level. Charging the IREF node's 60 fF
* through the step raises the master's VSG, the disturbance that the
* filters must keep off the array's gates.
.subckt filter_master VDD VSS VBPM IREF

* 4u/4u, m = 20: the master's source slices in the low range
XS    VBPM VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=20

* 0.5u x 91u of rppd: the master's self-bias resistor
XRB   VBPM IREF VDD rppd w=0.5u l=91u b=0

* the specification's reference current
IREF  IREF VSS 10u

* 10 fF of IREF route and the fixture reference's 50 fF
CPIN  IREF VSS 60f
.ends filter_master

XMBP  VDD 0 VBPM_BP IREF_BP filter_master
XMCP  VDD 0 VBPM_CP IREF_CP filter_master

* ------------------------------------------------------------------
* Filters, low range (bypass off)
* ------------------------------------------------------------------

XFBP  VDD 0 VBPM_BP VBP VDD komid_filter_bp
XFCP  VDD 0 IREF_CP VCP VDD komid_filter_cp

* ------------------------------------------------------------------
* Array loads
* ------------------------------------------------------------------

* Gates and wiring of the extracted array (signoff run
* signoff/komid_array.toml --only lvs,pex, netlist
* build/signoff/komid_array/netlists/komid_array.spice): 126 source
* gates 4u/4u and 896 fF to VDD and 2.0 fF to VSS on VBP, 126 cascode
* gates 1u/0.5u and 314 fF to VDD and 3.5 fF to VSS on VCP.

* source drains 0.4 V below VDD, as on the cascodes' sources
XLBP  DBP VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=126
VDBP  VDD DBP 0.4
CBPD  VBP VDD 896f
CBPS  VBP 0 2.0f

* cascode sources fed with the low range's 0.5 uA a slice, drains at 1 V
XLCP  DCP VCP SCP VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=126
ISCP  VDD SCP 63u
VDCP  DCP 0 1.0
CCPD  VCP VDD 314f
CCPS  VCP 0 3.5f

.control
set num_threads=1
save v(vdd) v(vbp) v(vcp) v(vbpm_bp) v(iref_cp)
tran 1n 6u 0 5n

* gate-source voltage before the step, then its largest change
let gs_bp = v(vdd) - v(vbp)
let gs_cp = v(vdd) - v(vcp)
meas tran bp_before avg gs_bp from = 1.8u to = 2u
meas tran cp_before avg gs_cp from = 1.8u to = 2u
meas tran bp_high max gs_bp from = 2u to = 6u
meas tran bp_low min gs_bp from = 2u to = 6u
meas tran cp_high max gs_cp from = 2u to = 6u
meas tran cp_low min gs_cp from = 2u to = 6u

* the same for the filters' inputs, for comparison
let in_bp = v(vdd) - v(vbpm_bp)
let in_cp = v(vdd) - v(iref_cp)
meas tran bp_in_before avg in_bp from = 1.8u to = 2u
meas tran cp_in_before avg in_cp from = 1.8u to = 2u
meas tran bp_in_high max in_bp from = 2u to = 6u
meas tran bp_in_low min in_bp from = 2u to = 6u
meas tran cp_in_high max in_cp from = 2u to = 6u
meas tran cp_in_low min in_cp from = 2u to = 6u

let bp_hold_mv = 1e3 * max(abs(bp_high - bp_before), abs(bp_before - bp_low))
let cp_hold_mv = 1e3 * max(abs(cp_high - cp_before), abs(cp_before - cp_low))
let bp_in_mv = 1e3 * max(abs(bp_in_high - bp_in_before), abs(bp_in_before - bp_in_low))
let cp_in_mv = 1e3 * max(abs(cp_in_high - cp_in_before), abs(cp_in_before - cp_in_low))
let bp_gs_v = bp_before
let cp_gs_v = cp_before
echo "bp_gs_v = $&bp_gs_v"
echo "cp_gs_v = $&cp_gs_v"
echo "bp_in_mv = $&bp_in_mv"
echo "cp_in_mv = $&cp_in_mv"
echo "bp_hold_mv = $&bp_hold_mv"
echo "cp_hold_mv = $&cp_hold_mv"
.endc

.end
