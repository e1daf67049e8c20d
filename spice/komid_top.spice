* ------------------------------------------------------------------
* komid_top.spice    KOMID 6-bit current-steering DAC, top level
* ------------------------------------------------------------------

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

* estimated wire loads
* The array's and the switches' own wiring come from their extractions.
* What is left here are the runs between blocks.

* master to filters, and the IREF pin to the master
XWBPM  VBPM VSS cparasitic c=20f
XWREF  IREF VSS cparasitic c=10f

* filters to the array's edge
XWBP   VBP  VSS cparasitic c=5f
XWCP   VCP  VSS cparasitic c=5f

* array's edge to the switches
XWC0   C0   VSS cparasitic c=5f
XWC1   C1   VSS cparasitic c=5f
XWC2   C2   VSS cparasitic c=5f
XWC3   C3   VSS cparasitic c=5f
XWC4   C4   VSS cparasitic c=5f
XWC5   C5   VSS cparasitic c=5f

* output route to the pin
XWOUT  IOUT VSS cparasitic c=50f

* drivers to switch gates
XWGP0  GP0  VSS cparasitic c=5f
XWGP1  GP1  VSS cparasitic c=5f
XWGP2  GP2  VSS cparasitic c=5f
XWGP3  GP3  VSS cparasitic c=5f
XWGP4  GP4  VSS cparasitic c=5f
XWGP5  GP5  VSS cparasitic c=5f
XWGN0  GN0  VSS cparasitic c=5f
XWGN1  GN1  VSS cparasitic c=5f
XWGN2  GN2  VSS cparasitic c=5f
XWGN3  GN3  VSS cparasitic c=5f
XWGN4  GN4  VSS cparasitic c=5f
XWGN5  GN5  VSS cparasitic c=5f

.ends komid_top
