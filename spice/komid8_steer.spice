* ------------------------------------------------------------------
* komid8_steer.spice    KOMID8 element cascodes and PMOS steering pairs
* ------------------------------------------------------------------

.subckt komid8_steer VDD VSS VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ SB0 SB1 SB2 SB3
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GPB0 GPB1 GPB2 GPB3
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GNB0 GNB1 GNB2 GNB3 IOUT DUMP

* element cascodes, each beside its switch pair
XCAS VDD VSS VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 SB0 SB1 SB2 SB3
+    C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 B0 B1 B2 B3 komid8_cascode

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

* estimated wire loads
* KOMID's extracted switches hold 10.1 fF on IOUT (1.4 fF to VDD) for
* six pairs; the 19 pairs here span about three times the width
XWIOUTD IOUT VDD cparasitic c=4.3f
XWIOUTS IOUT VSS cparasitic c=26f

* gate routes from the drivers above each pair, about 25 um at 0.1 fF/um
XWGP1   GP1   VSS cparasitic c=3f
XWGN1   GN1   VSS cparasitic c=3f
XWGP2   GP2   VSS cparasitic c=3f
XWGN2   GN2   VSS cparasitic c=3f
XWGP3   GP3   VSS cparasitic c=3f
XWGN3   GN3   VSS cparasitic c=3f
XWGP4   GP4   VSS cparasitic c=3f
XWGN4   GN4   VSS cparasitic c=3f
XWGP5   GP5   VSS cparasitic c=3f
XWGN5   GN5   VSS cparasitic c=3f
XWGP6   GP6   VSS cparasitic c=3f
XWGN6   GN6   VSS cparasitic c=3f
XWGP7   GP7   VSS cparasitic c=3f
XWGN7   GN7   VSS cparasitic c=3f
XWGP8   GP8   VSS cparasitic c=3f
XWGN8   GN8   VSS cparasitic c=3f
XWGP9   GP9   VSS cparasitic c=3f
XWGN9   GN9   VSS cparasitic c=3f
XWGP10  GP10  VSS cparasitic c=3f
XWGN10  GN10  VSS cparasitic c=3f
XWGP11  GP11  VSS cparasitic c=3f
XWGN11  GN11  VSS cparasitic c=3f
XWGP12  GP12  VSS cparasitic c=3f
XWGN12  GN12  VSS cparasitic c=3f
XWGP13  GP13  VSS cparasitic c=3f
XWGN13  GN13  VSS cparasitic c=3f
XWGP14  GP14  VSS cparasitic c=3f
XWGN14  GN14  VSS cparasitic c=3f
XWGP15  GP15  VSS cparasitic c=3f
XWGN15  GN15  VSS cparasitic c=3f
XWGPB0  GPB0  VSS cparasitic c=3f
XWGNB0  GNB0  VSS cparasitic c=3f
XWGPB1  GPB1  VSS cparasitic c=3f
XWGNB1  GNB1  VSS cparasitic c=3f
XWGPB2  GPB2  VSS cparasitic c=3f
XWGNB2  GNB2  VSS cparasitic c=3f
XWGPB3  GPB3  VSS cparasitic c=3f
XWGNB3  GNB3  VSS cparasitic c=3f

.ends komid8_steer
