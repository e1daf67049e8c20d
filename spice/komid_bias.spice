* ------------------------------------------------------------------
* komid_bias.spice    self-biased cascode master with range switch
* ------------------------------------------------------------------

.subckt komid_bias VDD VSS IREF RANGE VBPM RANGEB

* fixed slices, carry IREF alone in the high range
* source 4u/4u: 16 um2 keeps a slice near 1 % sigma at 0.5 uA
* cascode 1u/0.5u: near minimum, small drain junction and overlap
XS0  F0 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC0  VBPM IREF F0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS1  F1 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC1  VBPM IREF F1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS2  F2 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC2  VBPM IREF F2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS3  F3 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC3  VBPM IREF F3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS4  F4 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC4  VBPM IREF F4 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* switched slices, join the fixed ones in the low range
XS5  S5 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC5  SW IREF S5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS6  S6 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC6  SW IREF S6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS7  S7 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC7  SW IREF S7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS8  S8 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC8  SW IREF S8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS9  S9 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC9  SW IREF S9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS10 S10 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC10 SW IREF S10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS11 S11 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC11 SW IREF S11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS12 S12 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC12 SW IREF S12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS13 S13 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC13 SW IREF S13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS14 S14 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC14 SW IREF S14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS15 S15 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC15 SW IREF S15 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS16 S16 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC16 SW IREF S16 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS17 S17 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC17 SW IREF S17 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS18 S18 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC18 SW IREF S18 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XS19 S19 VBPM VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC19 SW IREF S19 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* range switch, on while RANGE is low
* 3u/0.4u: passes 1.9 V at slow_cold, and its drop, taken from the
* switched cascodes' drain margin, keeps that margin at 3 sigma
XRS  SW RSEL VBPM VDD sg13_hv_pmos w=3u l=0.4u ng=1

* self-bias resistor over a VDD n-well
* 0.5u x 91u of rppd: 47 kOhm, IREF x R_b near 0.47 V. The length is
* centred between the switched cascodes' triode edge at ff, 125 C, wcs
* and the source devices' 0.1 V drain margin at ss, 125 C, bcs.
XRB  VBPM IREF VDD rppd w=0.5u l=91u b=0

* RANGE buffer
* minimum hv devices: one gate load, no timing need
XI0N RANGEB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N RSEL RANGEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P RSEL RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

.ends komid_bias
