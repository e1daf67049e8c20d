* ------------------------------------------------------------------
* komid_filter.spice    gate RC filter between master and array
* ------------------------------------------------------------------

.subckt komid_filter VDD VSS IN OUT cw=58u cl=58u rl=20u

* series PMOS in its own n-well tied to IN
* 2u/1u: a few kOhm, and no body effect on the VCP line at slow_cold
XMS MID VSS IN IN sg13_hv_pmos w=2u l=1u ng=1

* series resistor over a VDD n-well
XRF MID OUT VDD rppd w=0.5u l={rl} b=0

* hold capacitor returned to VDD
XCF OUT VDD cap_cmim w={cw} l={cl}

.ends komid_filter
