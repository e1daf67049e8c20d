* ------------------------------------------------------------------
* komid_top.spice    KOMID 6-bit current-steering DAC, top level
* ------------------------------------------------------------------

.include spice/komid_bias.spice
.include spice/komid_filter_bp.spice
.include spice/komid_filter_cp.spice
.include spice/komid_array.spice
.include spice/komid_steer.spice
.include spice/komid_driver_1.spice
.include spice/komid_driver_2.spice
.include spice/komid_driver_4.spice

.subckt komid_top VDD VSS IREF RANGE D0 D1 D2 D3 D4 D5 IOUT

* bias master and gate filters
* The VBP filter trades capacitor for resistor: 46 um square with 22 um
* of rppd keeps the low-range time constant that the supply step needs,
* and the smaller capacitor lets the high range settle within 2 us.
XBIAS  VDD VSS IREF RANGE VBPM RANGEB komid_bias
XFBP   VDD VSS VBPM VBP RANGEB komid_filter_bp
XFCP   VDD VSS IREF VCP RANGEB komid_filter_cp

* unit array and switches, dump node at VSS
XARRAY VDD VSS VBP VCP C0 C1 C2 C3 C4 C5 komid_array
XSTEER VDD C0 C1 C2 C3 C4 C5 GP0 GP1 GP2 GP3 GP4 GP5
+      GN0 GN1 GN2 GN3 GN4 GN5 IOUT VSS komid_steer

* switch drivers, strength with weight
XDRV0  VDD VSS D0 GP0 GN0 komid_driver_1
XDRV1  VDD VSS D1 GP1 GN1 komid_driver_1
XDRV2  VDD VSS D2 GP2 GN2 komid_driver_1
XDRV3  VDD VSS D3 GP3 GN3 komid_driver_1
XDRV4  VDD VSS D4 GP4 GN4 komid_driver_2
XDRV5  VDD VSS D5 GP5 GN5 komid_driver_4

.ends komid_top
