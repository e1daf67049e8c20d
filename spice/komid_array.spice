* ------------------------------------------------------------------
* komid_array.spice    unit-source array, typed out by komid_array.tcl
* ------------------------------------------------------------------
* Generated file: edit spice/komid_array.tcl and rerun it.
* Slice source w=4u l=4u ng=1 for 1 % matching, cascode w=1u l=0.5u ng=1
* near minimum for a small drain junction. The two core dummies have
* every terminal at VDD. The layout's ring of dummies is shorted the
* same way and is not listed here. VSS reaches only the layout's
* substrate ring and bit-track shield.

.subckt komid_array VDD VSS VBP VCP C0 C1 C2 C3 C4 C5

* row 0
XSr0c0 Nr0c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c0 C5 VCP Nr0c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c1 Nr0c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c1 C4 VCP Nr0c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c2 Nr0c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c2 C5 VCP Nr0c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c3 Nr0c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c3 C4 VCP Nr0c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c4 Nr0c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c4 C5 VCP Nr0c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c5 Nr0c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c5 C4 VCP Nr0c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c6 Nr0c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c6 C5 VCP Nr0c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c7 Nr0c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c7 C4 VCP Nr0c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c8 Nr0c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c8 C5 VCP Nr0c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c9 Nr0c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c9 C4 VCP Nr0c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c10 Nr0c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c10 C5 VCP Nr0c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c11 Nr0c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c11 C4 VCP Nr0c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c12 Nr0c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c12 C5 VCP Nr0c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c13 Nr0c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c13 C4 VCP Nr0c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c14 Nr0c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c14 C5 VCP Nr0c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr0c15 Nr0c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr0c15 C4 VCP Nr0c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 1
XSr1c0 Nr1c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c0 C3 VCP Nr1c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c1 Nr1c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c1 C5 VCP Nr1c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c2 Nr1c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c2 C3 VCP Nr1c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c3 Nr1c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c3 C5 VCP Nr1c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c4 Nr1c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c4 C3 VCP Nr1c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c5 Nr1c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c5 C5 VCP Nr1c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c6 Nr1c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c6 C3 VCP Nr1c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c7 Nr1c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c7 C5 VCP Nr1c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c8 Nr1c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c8 C3 VCP Nr1c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c9 Nr1c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c9 C5 VCP Nr1c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c10 Nr1c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c10 C3 VCP Nr1c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c11 Nr1c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c11 C5 VCP Nr1c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c12 Nr1c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c12 C3 VCP Nr1c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c13 Nr1c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c13 C5 VCP Nr1c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c14 Nr1c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c14 C3 VCP Nr1c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr1c15 Nr1c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr1c15 C5 VCP Nr1c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 2
XSr2c0 Nr2c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c0 C5 VCP Nr2c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c1 Nr2c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c1 C4 VCP Nr2c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c2 Nr2c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c2 C5 VCP Nr2c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c3 Nr2c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c3 C4 VCP Nr2c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c4 Nr2c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c4 C5 VCP Nr2c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c5 Nr2c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c5 C4 VCP Nr2c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c6 Nr2c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c6 C5 VCP Nr2c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c7 Nr2c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c7 C4 VCP Nr2c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c8 Nr2c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c8 C5 VCP Nr2c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c9 Nr2c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c9 C4 VCP Nr2c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c10 Nr2c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c10 C5 VCP Nr2c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c11 Nr2c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c11 C4 VCP Nr2c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c12 Nr2c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c12 C5 VCP Nr2c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c13 Nr2c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c13 C4 VCP Nr2c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c14 Nr2c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c14 C5 VCP Nr2c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr2c15 Nr2c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr2c15 C4 VCP Nr2c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 3
XSr3c0 Nr3c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c0 C2 VCP Nr3c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c1 Nr3c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c1 C5 VCP Nr3c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c2 Nr3c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c2 C1 VCP Nr3c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c3 Nr3c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c3 C5 VCP Nr3c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c4 Nr3c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c4 C2 VCP Nr3c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c5 Nr3c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c5 C5 VCP Nr3c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c6 Nr3c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c6 C0 VCP Nr3c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c7 Nr3c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c7 C5 VCP Nr3c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c8 Nr3c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c8 C2 VCP Nr3c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c9 Nr3c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c9 C5 VCP Nr3c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c10 Nr3c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c10 C1 VCP Nr3c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c11 Nr3c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c11 C5 VCP Nr3c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c12 Nr3c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c12 C2 VCP Nr3c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c13 Nr3c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c13 C5 VCP Nr3c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c14 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c14 VDD VDD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr3c15 Nr3c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr3c15 C5 VCP Nr3c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 4
XSr4c0 Nr4c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c0 C5 VCP Nr4c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c1 VDD VDD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c2 Nr4c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c2 C5 VCP Nr4c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c3 Nr4c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c3 C2 VCP Nr4c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c4 Nr4c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c4 C5 VCP Nr4c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c5 Nr4c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c5 C1 VCP Nr4c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c6 Nr4c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c6 C5 VCP Nr4c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c7 Nr4c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c7 C2 VCP Nr4c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c8 Nr4c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c8 C5 VCP Nr4c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c9 Nr4c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c9 C0 VCP Nr4c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c10 Nr4c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c10 C5 VCP Nr4c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c11 Nr4c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c11 C2 VCP Nr4c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c12 Nr4c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c12 C5 VCP Nr4c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c13 Nr4c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c13 C1 VCP Nr4c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c14 Nr4c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c14 C5 VCP Nr4c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr4c15 Nr4c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr4c15 C2 VCP Nr4c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 5
XSr5c0 Nr5c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c0 C4 VCP Nr5c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c1 Nr5c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c1 C5 VCP Nr5c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c2 Nr5c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c2 C4 VCP Nr5c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c3 Nr5c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c3 C5 VCP Nr5c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c4 Nr5c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c4 C4 VCP Nr5c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c5 Nr5c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c5 C5 VCP Nr5c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c6 Nr5c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c6 C4 VCP Nr5c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c7 Nr5c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c7 C5 VCP Nr5c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c8 Nr5c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c8 C4 VCP Nr5c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c9 Nr5c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c9 C5 VCP Nr5c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c10 Nr5c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c10 C4 VCP Nr5c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c11 Nr5c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c11 C5 VCP Nr5c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c12 Nr5c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c12 C4 VCP Nr5c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c13 Nr5c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c13 C5 VCP Nr5c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c14 Nr5c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c14 C4 VCP Nr5c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr5c15 Nr5c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr5c15 C5 VCP Nr5c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 6
XSr6c0 Nr6c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c0 C5 VCP Nr6c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c1 Nr6c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c1 C3 VCP Nr6c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c2 Nr6c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c2 C5 VCP Nr6c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c3 Nr6c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c3 C3 VCP Nr6c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c4 Nr6c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c4 C5 VCP Nr6c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c5 Nr6c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c5 C3 VCP Nr6c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c6 Nr6c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c6 C5 VCP Nr6c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c7 Nr6c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c7 C3 VCP Nr6c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c8 Nr6c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c8 C5 VCP Nr6c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c9 Nr6c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c9 C3 VCP Nr6c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c10 Nr6c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c10 C5 VCP Nr6c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c11 Nr6c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c11 C3 VCP Nr6c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c12 Nr6c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c12 C5 VCP Nr6c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c13 Nr6c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c13 C3 VCP Nr6c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c14 Nr6c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c14 C5 VCP Nr6c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr6c15 Nr6c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr6c15 C3 VCP Nr6c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

* row 7
XSr7c0 Nr7c0 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c0 C4 VCP Nr7c0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c1 Nr7c1 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c1 C5 VCP Nr7c1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c2 Nr7c2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c2 C4 VCP Nr7c2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c3 Nr7c3 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c3 C5 VCP Nr7c3 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c4 Nr7c4 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c4 C4 VCP Nr7c4 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c5 Nr7c5 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c5 C5 VCP Nr7c5 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c6 Nr7c6 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c6 C4 VCP Nr7c6 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c7 Nr7c7 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c7 C5 VCP Nr7c7 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c8 Nr7c8 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c8 C4 VCP Nr7c8 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c9 Nr7c9 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c9 C5 VCP Nr7c9 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c10 Nr7c10 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c10 C4 VCP Nr7c10 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c11 Nr7c11 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c11 C5 VCP Nr7c11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c12 Nr7c12 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c12 C4 VCP Nr7c12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c13 Nr7c13 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c13 C5 VCP Nr7c13 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c14 Nr7c14 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c14 C4 VCP Nr7c14 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSr7c15 Nr7c15 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XCr7c15 C5 VCP Nr7c15 VDD sg13_hv_pmos w=1u l=0.5u ng=1

.ends komid_array
