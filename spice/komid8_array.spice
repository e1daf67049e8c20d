* ------------------------------------------------------------------
* komid8_array.spice    KOMID8 source array, typed out by komid8_array.tcl
* ------------------------------------------------------------------
* Generated file: edit spice/komid8_map.tcl or spice/komid8_array.tcl
* and rerun. Source devices w=4u l=4u ng=1 alone, KOMID's slice
* source. Their cascodes sit beside the switches (komid8_cascode), so
* each element's drains join on a source net: S1 to S15 hold 32
* slices each, SBb holds 2^(b+1). The two core dummies have every
* terminal at VDD. VSS is for the drawn array's substrate ring, and
* holds the wire-load estimates until the array is drawn.

.subckt komid8_array VDD VSS VBP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 SB0 SB1 SB2 SB3

* row 0
XSr0c0 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c1 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c2 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c3 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c4 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c5 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c6 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c7 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c8 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c9 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c10 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c11 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c12 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c13 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c14 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr0c15 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 1
XSr1c0 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c1 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c2 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c3 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c4 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c5 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c6 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c7 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c8 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c9 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c10 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c11 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c12 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c13 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c14 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr1c15 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 2
XSr2c0 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c1 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c2 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c3 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c4 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c5 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c6 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c7 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c8 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c9 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c10 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c11 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c12 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c13 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c14 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr2c15 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 3
XSr3c0 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c1 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c2 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c3 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c4 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c5 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c6 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c7 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c8 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c9 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c10 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c11 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c12 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c13 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c14 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr3c15 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 4
XSr4c0 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c1 SB1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c2 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c3 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c4 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c5 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c6 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c7 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c8 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c9 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c10 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c11 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c12 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c13 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c14 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr4c15 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 5
XSr5c0 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c1 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c2 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c3 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c4 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c5 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c6 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c7 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c8 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c9 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c10 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c11 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c12 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c13 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c14 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr5c15 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 6
XSr6c0 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c1 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c2 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c3 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c4 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c5 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c6 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c7 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c8 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c9 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c10 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c11 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c12 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c13 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c14 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr6c15 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 7
XSr7c0 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c1 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c2 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c3 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c4 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c5 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c6 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c7 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c8 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c9 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c10 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c11 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c12 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c13 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c14 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr7c15 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 8
XSr8c0 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c1 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c2 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c3 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c4 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c5 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c6 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c7 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c8 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c9 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c10 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c11 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c12 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c13 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c14 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr8c15 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 9
XSr9c0 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c1 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c2 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c3 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c4 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c5 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c6 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c7 SB1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c8 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c9 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c10 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c11 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c12 SB0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c13 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c14 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr9c15 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 10
XSr10c0 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c1 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c2 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c3 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c4 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c5 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c6 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c7 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c8 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c9 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c10 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c11 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c12 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c13 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c14 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr10c15 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 11
XSr11c0 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c1 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c2 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c3 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c4 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c5 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c6 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c7 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c8 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c9 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c10 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c11 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c12 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c13 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c14 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr11c15 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 12
XSr12c0 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c1 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c2 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c3 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c4 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c5 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c6 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c7 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c8 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c9 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c10 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c11 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c12 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c13 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c14 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr12c15 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 13
XSr13c0 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c1 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c2 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c3 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c4 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c5 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c6 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c7 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c8 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c9 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c10 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c11 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c12 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c13 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c14 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr13c15 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 14
XSr14c0 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c1 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c2 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c3 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c4 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c5 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c6 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c7 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c8 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c9 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c10 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c11 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c12 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c13 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c14 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr14c15 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 15
XSr15c0 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c1 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c2 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c3 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c4 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c5 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c6 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c7 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c8 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c9 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c10 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c11 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c12 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c13 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c14 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr15c15 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 16
XSr16c0 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c1 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c2 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c3 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c4 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c5 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c6 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c7 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c8 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c9 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c10 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c11 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c12 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c13 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c14 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr16c15 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 17
XSr17c0 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c1 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c2 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c3 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c4 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c5 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c6 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c7 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c8 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c9 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c10 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c11 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c12 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c13 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c14 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr17c15 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 18
XSr18c0 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c1 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c2 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c3 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c4 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c5 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c6 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c7 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c8 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c9 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c10 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c11 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c12 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c13 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c14 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr18c15 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 19
XSr19c0 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c1 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c2 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c3 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c4 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c5 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c6 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c7 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c8 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c9 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c10 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c11 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c12 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c13 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c14 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr19c15 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 20
XSr20c0 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c1 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c2 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c3 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c4 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c5 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c6 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c7 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c8 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c9 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c10 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c11 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c12 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c13 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c14 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr20c15 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 21
XSr21c0 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c1 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c2 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c3 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c4 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c5 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c6 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c7 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c8 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c9 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c10 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c11 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c12 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c13 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c14 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr21c15 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 22
XSr22c0 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c1 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c2 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c3 SB0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c4 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c5 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c6 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c7 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c8 SB1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c9 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c10 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c11 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c12 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c13 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c14 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr22c15 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 23
XSr23c0 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c1 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c2 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c3 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c4 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c5 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c6 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c7 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c8 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c9 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c10 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c11 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c12 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c13 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c14 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr23c15 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 24
XSr24c0 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c1 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c2 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c3 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c4 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c5 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c6 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c7 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c8 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c9 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c10 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c11 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c12 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c13 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c14 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr24c15 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 25
XSr25c0 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c1 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c2 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c3 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c4 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c5 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c6 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c7 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c8 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c9 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c10 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c11 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c12 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c13 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c14 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr25c15 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 26
XSr26c0 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c1 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c2 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c3 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c4 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c5 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c6 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c7 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c8 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c9 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c10 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c11 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c12 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c13 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c14 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr26c15 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 27
XSr27c0 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c1 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c2 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c3 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c4 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c5 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c6 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c7 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c8 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c9 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c10 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c11 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c12 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c13 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c14 SB1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr27c15 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 28
XSr28c0 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c1 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c2 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c3 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c4 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c5 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c6 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c7 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c8 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c9 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c10 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c11 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c12 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c13 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c14 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr28c15 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 29
XSr29c0 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c1 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c2 SB2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c3 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c4 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c5 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c6 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c7 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c8 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c9 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c10 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c11 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c12 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c13 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c14 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr29c15 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 30
XSr30c0 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c1 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c2 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c3 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c4 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c5 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c6 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c7 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c8 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c9 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c10 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c11 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c12 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c13 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c14 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr30c15 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* row 31
XSr31c0 SB3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c1 S6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c2 S14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c3 S5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c4 S8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c5 S11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c6 S2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c7 S12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c8 S13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c9 S3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c10 S10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c11 S9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c12 S4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c13 S15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c14 S7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XSr31c15 S1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* estimated wire loads, from KOMID's extracted array
* each source net: 3.1 fF a slice to VDD, 1.0 fF to VSS at the ring
XWS1D S1 VDD cparasitic c=99.2f
XWS1S S1 VSS cparasitic c=1.0f
XWS2D S2 VDD cparasitic c=99.2f
XWS2S S2 VSS cparasitic c=1.0f
XWS3D S3 VDD cparasitic c=99.2f
XWS3S S3 VSS cparasitic c=1.0f
XWS4D S4 VDD cparasitic c=99.2f
XWS4S S4 VSS cparasitic c=1.0f
XWS5D S5 VDD cparasitic c=99.2f
XWS5S S5 VSS cparasitic c=1.0f
XWS6D S6 VDD cparasitic c=99.2f
XWS6S S6 VSS cparasitic c=1.0f
XWS7D S7 VDD cparasitic c=99.2f
XWS7S S7 VSS cparasitic c=1.0f
XWS8D S8 VDD cparasitic c=99.2f
XWS8S S8 VSS cparasitic c=1.0f
XWS9D S9 VDD cparasitic c=99.2f
XWS9S S9 VSS cparasitic c=1.0f
XWS10D S10 VDD cparasitic c=99.2f
XWS10S S10 VSS cparasitic c=1.0f
XWS11D S11 VDD cparasitic c=99.2f
XWS11S S11 VSS cparasitic c=1.0f
XWS12D S12 VDD cparasitic c=99.2f
XWS12S S12 VSS cparasitic c=1.0f
XWS13D S13 VDD cparasitic c=99.2f
XWS13S S13 VSS cparasitic c=1.0f
XWS14D S14 VDD cparasitic c=99.2f
XWS14S S14 VSS cparasitic c=1.0f
XWS15D S15 VDD cparasitic c=99.2f
XWS15S S15 VSS cparasitic c=1.0f
XWSB0D SB0 VDD cparasitic c=6.2f
XWSB0S SB0 VSS cparasitic c=1.0f
XWSB1D SB1 VDD cparasitic c=12.4f
XWSB1S SB1 VSS cparasitic c=1.0f
XWSB2D SB2 VDD cparasitic c=24.8f
XWSB2S SB2 VSS cparasitic c=1.0f
XWSB3D SB3 VDD cparasitic c=49.6f
XWSB3S SB3 VSS cparasitic c=1.0f
* gate line to VSS at four times KOMID's array, whose line runs over VDD
XWVBP VBP VSS cparasitic c=8f

.ends komid8_array
