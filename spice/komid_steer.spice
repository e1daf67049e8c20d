* ------------------------------------------------------------------
* komid_steer.spice    complementary PMOS steering switch pairs
* ------------------------------------------------------------------

.subckt komid_steer VDD C0 C1 C2 C3 C4 C5 GP0 GP1 GP2 GP3 GP4 GP5
+ GN0 GN1 GN2 GN3 GN4 GN5 IOUT DUMP

* width in proportion to weight, 0.32u of width per 4 uA
* bit 5 takes 0.3 V at 128 uA into 1.5 V at slow_cold
XP5 IOUT GP5 C5 VDD sg13_hv_pmos w=10.24u l=0.4u ng=2
XN5 DUMP GN5 C5 VDD sg13_hv_pmos w=10.24u l=0.4u ng=2
XP4 IOUT GP4 C4 VDD sg13_hv_pmos w=5.12u l=0.4u ng=1
XN4 DUMP GN4 C4 VDD sg13_hv_pmos w=5.12u l=0.4u ng=1
XP3 IOUT GP3 C3 VDD sg13_hv_pmos w=2.56u l=0.4u ng=1
XN3 DUMP GN3 C3 VDD sg13_hv_pmos w=2.56u l=0.4u ng=1
XP2 IOUT GP2 C2 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN2 DUMP GN2 C2 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP1 IOUT GP1 C1 VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
XN1 DUMP GN1 C1 VDD sg13_hv_pmos w=0.64u l=0.4u ng=1

* bit 0 at minimum width
XP0 IOUT GP0 C0 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XN0 DUMP GN0 C0 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1

.ends komid_steer
