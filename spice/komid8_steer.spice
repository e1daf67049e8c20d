* ------------------------------------------------------------------
* komid8_steer.spice    KOMID8 complementary PMOS steering pairs
* ------------------------------------------------------------------

.subckt komid8_steer VDD C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 B0 B1 B2 B3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 IOUT DUMP

* segments, 16 uA each in the high range
* 1.28u: 0.32u of width per 4 uA, as KOMID's switches of its 16 uA bit
XP1 IOUT GP1 C1 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN1 DUMP GN1 C1 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP2 IOUT GP2 C2 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN2 DUMP GN2 C2 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP3 IOUT GP3 C3 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN3 DUMP GN3 C3 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP4 IOUT GP4 C4 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN4 DUMP GN4 C4 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP5 IOUT GP5 C5 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN5 DUMP GN5 C5 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP6 IOUT GP6 C6 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN6 DUMP GN6 C6 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP7 IOUT GP7 C7 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN7 DUMP GN7 C7 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP8 IOUT GP8 C8 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN8 DUMP GN8 C8 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP9 IOUT GP9 C9 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN9 DUMP GN9 C9 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP10 IOUT GP10 C10 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN10 DUMP GN10 C10 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP11 IOUT GP11 C11 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN11 DUMP GN11 C11 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP12 IOUT GP12 C12 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN12 DUMP GN12 C12 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP13 IOUT GP13 C13 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN13 DUMP GN13 C13 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP14 IOUT GP14 C14 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN14 DUMP GN14 C14 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP15 IOUT GP15 C15 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN15 DUMP GN15 C15 VDD sg13_hv_pmos w=1.28u l=0.4u ng=1

* binary bits, 8 uA down to 1 uA
* bit 3 at 0.64u by the same rule, the rest at minimum width
XPB3 IOUT GPB3 B3 VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
XNB3 DUMP GNB3 B3 VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
XPB2 IOUT GPB2 B2 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XNB2 DUMP GNB2 B2 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XPB1 IOUT GPB1 B1 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XNB1 DUMP GNB1 B1 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XPB0 IOUT GPB0 B0 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XNB0 DUMP GNB0 B0 VDD sg13_hv_pmos w=0.32u l=0.4u ng=1

.ends komid8_steer
