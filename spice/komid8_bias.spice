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
XSr0c0 Nr0c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c0 VBPM IREF Nr0c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c1 Nr0c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c1 SW IREF Nr0c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c2 Nr0c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c2 VBPM IREF Nr0c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c3 Nr0c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c3 SW IREF Nr0c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c4 Nr0c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c4 VBPM IREF Nr0c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c5 Nr0c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c5 SW IREF Nr0c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c6 Nr0c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c6 VBPM IREF Nr0c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c7 Nr0c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c7 SW IREF Nr0c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c8 Nr0c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c8 VBPM IREF Nr0c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c9 Nr0c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c9 SW IREF Nr0c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 1
XSr1c0 Nr1c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c0 SW IREF Nr1c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c1 Nr1c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c1 SW IREF Nr1c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c2 Nr1c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c2 SW IREF Nr1c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c3 Nr1c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c3 SW IREF Nr1c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c4 Nr1c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c4 SW IREF Nr1c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c5 Nr1c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c5 SW IREF Nr1c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c6 Nr1c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c6 SW IREF Nr1c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c7 Nr1c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c7 SW IREF Nr1c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c8 Nr1c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c8 SW IREF Nr1c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c9 Nr1c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c9 SW IREF Nr1c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 2
XSr2c0 Nr2c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c0 SW IREF Nr2c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c1 Nr2c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c1 VBPM IREF Nr2c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c2 Nr2c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c2 SW IREF Nr2c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c3 Nr2c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c3 VBPM IREF Nr2c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c4 Nr2c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c4 SW IREF Nr2c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c5 Nr2c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c5 VBPM IREF Nr2c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c6 Nr2c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c6 SW IREF Nr2c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c7 Nr2c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c7 VBPM IREF Nr2c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c8 Nr2c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c8 SW IREF Nr2c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c9 Nr2c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c9 VBPM IREF Nr2c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 3
XSr3c0 Nr3c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c0 SW IREF Nr3c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c1 Nr3c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c1 SW IREF Nr3c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c2 Nr3c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c2 SW IREF Nr3c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c3 Nr3c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c3 SW IREF Nr3c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c4 Nr3c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c4 SW IREF Nr3c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c5 Nr3c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c5 SW IREF Nr3c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c6 Nr3c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c6 SW IREF Nr3c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c7 Nr3c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c7 SW IREF Nr3c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c8 Nr3c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c8 SW IREF Nr3c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c9 Nr3c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c9 SW IREF Nr3c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 4
XSr4c0 Nr4c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c0 SW IREF Nr4c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c1 Nr4c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c1 SW IREF Nr4c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c2 Nr4c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c2 SW IREF Nr4c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c3 Nr4c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c3 SW IREF Nr4c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c4 Nr4c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c4 SW IREF Nr4c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c5 Nr4c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c5 SW IREF Nr4c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c6 Nr4c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c6 SW IREF Nr4c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c7 Nr4c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c7 SW IREF Nr4c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c8 Nr4c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c8 SW IREF Nr4c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c9 Nr4c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c9 SW IREF Nr4c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 5
XSr5c0 Nr5c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c0 VBPM IREF Nr5c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c1 Nr5c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c1 SW IREF Nr5c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c2 Nr5c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c2 VBPM IREF Nr5c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c3 Nr5c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c3 SW IREF Nr5c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c4 Nr5c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c4 VBPM IREF Nr5c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c5 Nr5c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c5 SW IREF Nr5c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c6 Nr5c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c6 VBPM IREF Nr5c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c7 Nr5c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c7 SW IREF Nr5c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c8 Nr5c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c8 VBPM IREF Nr5c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c9 Nr5c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c9 SW IREF Nr5c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 6
XSr6c0 Nr6c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c0 SW IREF Nr6c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c1 Nr6c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c1 SW IREF Nr6c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c2 Nr6c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c2 SW IREF Nr6c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c3 Nr6c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c3 SW IREF Nr6c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c4 Nr6c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c4 SW IREF Nr6c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c5 Nr6c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c5 SW IREF Nr6c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c6 Nr6c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c6 SW IREF Nr6c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c7 Nr6c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c7 SW IREF Nr6c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c8 Nr6c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c8 SW IREF Nr6c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c9 Nr6c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c9 SW IREF Nr6c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 7
XSr7c0 Nr7c0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c0 SW IREF Nr7c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c1 Nr7c1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c1 VBPM IREF Nr7c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c2 Nr7c2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c2 SW IREF Nr7c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c3 Nr7c3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c3 VBPM IREF Nr7c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c4 Nr7c4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c4 SW IREF Nr7c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c5 Nr7c5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c5 VBPM IREF Nr7c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c6 Nr7c6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c6 SW IREF Nr7c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c7 Nr7c7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c7 VBPM IREF Nr7c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c8 Nr7c8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c8 SW IREF Nr7c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c9 Nr7c9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c9 VBPM IREF Nr7c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* range switch, on while RANGE is low
* 3u/0.4u: 7.5 uA of switched slices, as in KOMID's master
XRS SW RSEL VBPM VDD sg13_hv_pmos w=3u l=0.4u ng=1

* self-bias resistor over a VDD n-well
* 0.5u x 58.5u of rppd: about 30 kOhm, IREF x R_b near 0.30 V, which
* splits the drain margin evenly between the switched cascodes at ff,
* 125 C, wcs and the source devices at ss, 125 C, bcs. The drop is below
* KOMID's 0.47 V because at a quarter of the slice current the cascode's
* gate-source voltage falls further than its saturation voltage.
XRB VBPM IREF VDD rppd w=0.5u l=58.5u b=0

* RANGE buffer
* minimum hv devices: one gate load, no timing need
XI0N RANGEB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N RSEL RANGEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P RSEL RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* estimated wire loads
* gate lines over a VDD plate as in the array: KOMID's 126 slices hold
* 2.0 fF (VBP) and 3.5 fF (VCP) to VSS, so 80 slices about 1.3 and 2.2 fF
XWBPM VBPM VSS cparasitic c=1.5f
XWREF IREF VSS cparasitic c=2.5f
* switched drains, a track down each column and a bus over VDD metal:
* KOMID's extracted SW holds 0.46 fF to VSS and 9.9 fF to VDD for 15
* slices, so 60 slices about 2 fF and 40 fF
XWSWS SW VSS cparasitic c=2f
XWSWD SW VDD cparasitic c=40f
* RANGE pin route and the buffer's short nets
XWRA RANGE VSS cparasitic c=3f
XWRS RSEL VSS cparasitic c=2f

.ends komid8_bias
