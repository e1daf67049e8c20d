* ------------------------------------------------------------------
* komid8_filter_bp.spice    KOMID8 VBP filter, typed out by komid_sizes.tcl
* ------------------------------------------------------------------
* Generated file: edit spice/komid_filter.spice or spice/komid_sizes.tcl
* and rerun the script. Sizes: cw 12u cl 12u rl 12u

.subckt komid8_filter_bp VDD VSS IN OUT BYPASSB

* series PMOS in its own n-well tied to IN
* 1u/0.5u: a few kOhm, no body effect on the VCP line at slow_cold,
* and a small gate, whose capacitance to VSS the supply step feels
XMS MID VSS IN IN sg13_hv_pmos w=1u l=0.5u ng=1

* series resistor over a VDD n-well
XRF MID OUT VDD rppd w=0.5u l=12u b=0

* bypass of the series path, on while BYPASSB is low
* shares the n-well of XMS
* 4u/0.5u: 2 to 4 kOhm against 8 to 17 kOhm of XMS, 8 fF of gate
XMB OUT BYPASSB IN IN sg13_hv_pmos w=4u l=0.5u ng=1

* hold capacitor returned to VDD
XCF OUT VDD cap_cmim w=12u l=12u

* estimated wire load, a few um of metal 1
XWMID MID VSS cparasitic c=1f

.ends komid8_filter_bp
