* ------------------------------------------------------------------
* komid_filter.spice    gate RC filter, template of each size
* ------------------------------------------------------------------

.subckt komid_filter VDD VSS IN OUT BYPASSB cw=58u cl=58u rl=20u

* series PMOS in its own n-well tied to IN
* 1u/0.5u: a few kOhm, no body effect on the VCP line at slow_cold,
* and a small gate, whose capacitance to VSS the supply step feels
XMS MID VSS IN IN sg13_hv_pmos w=1u l=0.5u ng=1

* series resistor over a VDD n-well
XRF MID OUT VDD rppd w=0.5u l={rl} b=0

* bypass of the series path, on while BYPASSB is low
* shares the n-well of XMS
* 4u/0.5u: 2 to 4 kOhm against 8 to 17 kOhm of XMS, 8 fF of gate
XMB OUT BYPASSB IN IN sg13_hv_pmos w=4u l=0.5u ng=1

* hold capacitor returned to VDD
XCF OUT VDD cap_cmim w={cw} l={cl}

.ends komid_filter
