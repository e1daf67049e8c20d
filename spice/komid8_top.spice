* ------------------------------------------------------------------
* komid8_top.spice    KOMID8 segmented 8-bit DAC, top level
* ------------------------------------------------------------------

.include spice/komid8_bias.spice
.include spice/komid8_filter_bp.spice
.include spice/komid8_filter_cp.spice
.include spice/komid8_array.spice
.include spice/komid8_cascode.spice
.include spice/komid8_steer.spice
.include spice/komid8_decoder.spice
.include spice/komid8_delay.spice
.include spice/komid_driver_1.spice

.subckt komid8_top VDD VSS IREF RANGE D0 D1 D2 D3 D4 D5 D6 D7 IOUT

* bias master and gate filters
XBIAS  VDD VSS IREF RANGE VBPM RANGEB komid8_bias
XFBP   VDD VSS VBPM VBP RANGEB komid8_filter_bp
XFCP   VDD VSS IREF VCP RANGEB komid8_filter_cp

* source array, and the cascodes and switches, dump node at VSS
XARRAY VDD VSS VBP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+      SB0 SB1 SB2 SB3 komid8_array
XSTEER VDD VSS VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+      SB0 SB1 SB2 SB3
+      GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15
+      GPB0 GPB1 GPB2 GPB3
+      GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15
+      GNB0 GNB1 GNB2 GNB3 IOUT VSS komid8_steer

* thermometer decoder and the binary bits' matching delay
XDEC   VDD VSS D4 D5 D6 D7 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+      komid8_decoder
XDLY   VDD VSS D0 D1 D2 D3 E0 E1 E2 E3 komid8_delay

* switch drivers, all of KOMID's weakest strength
* A segment's switch is as wide as that of KOMID's bit 2, whose driver
* is the strength-1 cell.
XDRVS1  VDD VSS T1  GP1  GN1  komid_driver_1
XDRVS2  VDD VSS T2  GP2  GN2  komid_driver_1
XDRVS3  VDD VSS T3  GP3  GN3  komid_driver_1
XDRVS4  VDD VSS T4  GP4  GN4  komid_driver_1
XDRVS5  VDD VSS T5  GP5  GN5  komid_driver_1
XDRVS6  VDD VSS T6  GP6  GN6  komid_driver_1
XDRVS7  VDD VSS T7  GP7  GN7  komid_driver_1
XDRVS8  VDD VSS T8  GP8  GN8  komid_driver_1
XDRVS9  VDD VSS T9  GP9  GN9  komid_driver_1
XDRVS10 VDD VSS T10 GP10 GN10 komid_driver_1
XDRVS11 VDD VSS T11 GP11 GN11 komid_driver_1
XDRVS12 VDD VSS T12 GP12 GN12 komid_driver_1
XDRVS13 VDD VSS T13 GP13 GN13 komid_driver_1
XDRVS14 VDD VSS T14 GP14 GN14 komid_driver_1
XDRVS15 VDD VSS T15 GP15 GN15 komid_driver_1
XDRVB0  VDD VSS E0  GPB0 GNB0 komid_driver_1
XDRVB1  VDD VSS E1  GPB1 GNB1 komid_driver_1
XDRVB2  VDD VSS E2  GPB2 GNB2 komid_driver_1
XDRVB3  VDD VSS E3  GPB3 GNB3 komid_driver_1

* ------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------

* Scaled from KOMID's extracted macro, whose floor plan this one
* follows (``signoff run signoff/komid_top.toml``): VBPM 2.5 fF, IREF
* 4.1 fF, VBP 3.0 fF, VCP 4.8 fF and RANGEB 7.4 fF to VSS. The blocks
* carry their inner wiring, the decoder and delay cell their output
* routes, the switches their gate routes.

* master to the VBP filter beside it, and the IREF pin to the master
XWBPM  VBPM   VSS cparasitic c=1f
XWREF  IREF   VSS cparasitic c=3f

* VBP filter to the array's gate bus, a riser over VDD as in KOMID's
XWBP   VBP    VSS cparasitic c=1f

* VCP filter to the cascode row, about 100 um over VDD metal
XWCP   VCP    VSS cparasitic c=2f

* RANGEB from the master's buffer to both filters' bypass gates
XWRB   RANGEB VSS cparasitic c=8f

* Source nets from the array's edge to the cascode row, about 50 um
* over VDD metal at 0.1 fF/um; they follow VDD, so all of it is to VDD
XWLS1    S1     VDD cparasitic c=5f
XWLS2    S2     VDD cparasitic c=5f
XWLS3    S3     VDD cparasitic c=5f
XWLS4    S4     VDD cparasitic c=5f
XWLS5    S5     VDD cparasitic c=5f
XWLS6    S6     VDD cparasitic c=5f
XWLS7    S7     VDD cparasitic c=5f
XWLS8    S8     VDD cparasitic c=5f
XWLS9    S9     VDD cparasitic c=5f
XWLS10   S10    VDD cparasitic c=5f
XWLS11   S11    VDD cparasitic c=5f
XWLS12   S12    VDD cparasitic c=5f
XWLS13   S13    VDD cparasitic c=5f
XWLS14   S14    VDD cparasitic c=5f
XWLS15   S15    VDD cparasitic c=5f
XWLSB0   SB0    VDD cparasitic c=5f
XWLSB1   SB1    VDD cparasitic c=5f
XWLSB2   SB2    VDD cparasitic c=5f
XWLSB3   SB3    VDD cparasitic c=5f

* output route to the pin, KOMID's extracted IOUT less its switches' share
XWOUT  IOUT   VSS cparasitic c=13f

.ends komid8_top
