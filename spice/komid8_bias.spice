* ------------------------------------------------------------------
* komid8_bias.spice    KOMID8 master, typed out by komid8_bias.tcl
* ------------------------------------------------------------------
* Generated file: edit spice/komid8_map.tcl or spice/komid8_bias.tcl
* and rerun. 80 slices of the array's own size, 20 fixed and 60
* switched, so the range ratio and the unit currents are set by
* counting. Fixed slices carry IREF alone in the high range, and all
* 80 share it in the low range.

.subckt komid8_bias VDD VSS IREF RANGE VBPM RANGEB

* row 0
XSr0c0 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c1 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c2 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c3 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c4 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c5 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c6 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c7 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c8 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c9 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 1
XSr1c0 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c1 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c2 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c3 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c4 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c5 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c6 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c7 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c8 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c9 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 2
XSr2c0 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c1 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c2 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c3 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c4 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c5 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c6 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c7 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c8 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c9 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 3
XSr3c0 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c1 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c2 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c3 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c4 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c5 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c6 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c7 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c8 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c9 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 4
XSr4c0 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c1 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c2 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c3 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c4 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c5 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c6 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c7 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c8 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c9 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 5
XSr5c0 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c1 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c2 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c3 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c4 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c5 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c6 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c7 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c8 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c9 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 6
XSr6c0 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c1 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c2 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c3 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c4 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c5 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c6 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c7 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c8 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c9 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 7
XSr7c0 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c1 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c2 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c3 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c4 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c5 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c6 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c7 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c8 SS VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c9 SF VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* group cascodes at the array's current density, 2 uA/um in the high
* range, so the master's source devices see the array's drain voltage
* 5u: the 20 fixed slices, 10 uA in the high range
XCF VBPM IREF SF VDD sg13_hv_pmos w=5u l=0.5u ng=2
* 15u: the 60 switched slices, 7.5 uA in the low range
XCW SW IREF SS VDD sg13_hv_pmos w=15u l=0.5u ng=6

* range switch, on while RANGE is low
* 3u/0.4u: 7.5 uA of switched slices, as in KOMID's master. Its overlap
* ties VBPM to RSEL, which sits at VSS in the low range, so a wider switch
* buys drain margin with supply step.
XRS SW RSEL VBPM VDD sg13_hv_pmos w=3u l=0.4u ng=1

* self-bias resistor over a VDD n-well
* 0.5u x 82.5u of rppd: about 43 kOhm, IREF x R_b near 0.43 V, which
* splits the drain margin evenly between the switched cascodes at ff,
* 125 C, wcs and the fixed source devices at ss, 125 C, bcs. The group
* cascodes run at four times a slice cascode's density, so their
* gate-source voltage and with it the drop are higher than a slice's.
XRB VBPM IREF VDD rppd w=0.5u l=82.5u b=0

* RANGE buffer
* minimum hv devices: one gate load, no timing need
XI0N RANGEB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N RSEL RANGEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P RSEL RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* estimated wire loads
* gate line over a VDD plate as in the array: KOMID's 126 slices hold
* 2.0 fF from VBP to VSS, so 80 slices about 1.3 fF
XWBPM VBPM VSS cparasitic c=1.5f
* IREF reaches the two group cascodes and R_b within a few um
XWREF IREF VSS cparasitic c=1f
* Source nets, a track down each column and a bus over VDD metal:
* KOMID's extracted switched drains hold 0.46 fF to VSS and 9.9 fF to
* VDD for 15 slices
XWSFD SF VDD cparasitic c=13f
XWSFS SF VSS cparasitic c=1f
XWSSD SS VDD cparasitic c=40f
XWSSS SS VSS cparasitic c=2f
* switched cascode to the range switch, a few um
XWSW SW VSS cparasitic c=1f
* RANGE pin route and the buffer's short nets
XWRA RANGE VSS cparasitic c=3f
XWRS RSEL VSS cparasitic c=2f

.ends komid8_bias
