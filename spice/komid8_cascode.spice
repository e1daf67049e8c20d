* ------------------------------------------------------------------
* komid8_cascode.spice    KOMID8 element cascodes beside the switches
* ------------------------------------------------------------------

.subckt komid8_cascode VDD VSS VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14
+ S15 SB0 SB1 SB2 SB3 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 B0 B1 B2 B3

* Each element's cascode takes its whole current at 2 uA/um in the high
* range, KOMID's slice density, so its drain on the short element net
* carries a quarter of the junction and overlap that 0.25 um a slice
* spread over the array would. The master's group cascodes take the
* same density, which sets the array's source drains to the master's.

* segments, 16 uA each in the high range
* 8u in four 2u fingers: even ng keeps the drains inside the fingers
XC1   C1   VCP S1   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC2   C2   VCP S2   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC3   C3   VCP S3   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC4   C4   VCP S4   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC5   C5   VCP S5   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC6   C6   VCP S6   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC7   C7   VCP S7   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC8   C8   VCP S8   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC9   C9   VCP S9   VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC10  C10  VCP S10  VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC11  C11  VCP S11  VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC12  C12  VCP S12  VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC13  C13  VCP S13  VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC14  C14  VCP S14  VDD sg13_hv_pmos w=8u l=0.5u ng=4
XC15  C15  VCP S15  VDD sg13_hv_pmos w=8u l=0.5u ng=4

* binary bits, 8 uA down to 1 uA, same density
XCB3  B3   VCP SB3  VDD sg13_hv_pmos w=4u   l=0.5u ng=2
XCB2  B2   VCP SB2  VDD sg13_hv_pmos w=2u   l=0.5u ng=2
XCB1  B1   VCP SB1  VDD sg13_hv_pmos w=1u   l=0.5u ng=1
XCB0  B0   VCP SB0  VDD sg13_hv_pmos w=0.5u l=0.5u ng=1

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------

* Element nets are a few um from cascode drain to switch sources, over
* VSS: KOMID's extracted switch stubs hold 1.6 fF, 0.35 fF of it to VDD.
* The cascode's drain metal beside VCP is counted with VDD.
XWC1D  C1  VDD cparasitic c=0.35f
XWC1S  C1  VSS cparasitic c=1.3f
XWC2D  C2  VDD cparasitic c=0.35f
XWC2S  C2  VSS cparasitic c=1.3f
XWC3D  C3  VDD cparasitic c=0.35f
XWC3S  C3  VSS cparasitic c=1.3f
XWC4D  C4  VDD cparasitic c=0.35f
XWC4S  C4  VSS cparasitic c=1.3f
XWC5D  C5  VDD cparasitic c=0.35f
XWC5S  C5  VSS cparasitic c=1.3f
XWC6D  C6  VDD cparasitic c=0.35f
XWC6S  C6  VSS cparasitic c=1.3f
XWC7D  C7  VDD cparasitic c=0.35f
XWC7S  C7  VSS cparasitic c=1.3f
XWC8D  C8  VDD cparasitic c=0.35f
XWC8S  C8  VSS cparasitic c=1.3f
XWC9D  C9  VDD cparasitic c=0.35f
XWC9S  C9  VSS cparasitic c=1.3f
XWC10D C10 VDD cparasitic c=0.35f
XWC10S C10 VSS cparasitic c=1.3f
XWC11D C11 VDD cparasitic c=0.35f
XWC11S C11 VSS cparasitic c=1.3f
XWC12D C12 VDD cparasitic c=0.35f
XWC12S C12 VSS cparasitic c=1.3f
XWC13D C13 VDD cparasitic c=0.35f
XWC13S C13 VSS cparasitic c=1.3f
XWC14D C14 VDD cparasitic c=0.35f
XWC14S C14 VSS cparasitic c=1.3f
XWC15D C15 VDD cparasitic c=0.35f
XWC15S C15 VSS cparasitic c=1.3f
XWB0D  B0  VDD cparasitic c=0.35f
XWB0S  B0  VSS cparasitic c=1.3f
XWB1D  B1  VDD cparasitic c=0.35f
XWB1S  B1  VSS cparasitic c=1.3f
XWB2D  B2  VDD cparasitic c=0.35f
XWB2S  B2  VSS cparasitic c=1.3f
XWB3D  B3  VDD cparasitic c=0.35f
XWB3S  B3  VSS cparasitic c=1.3f

* VCP along the row of 19 cascodes, about 150 um over VDD metal with a
* VSS guard on one side beyond the element nets
XWVCP VCP VSS cparasitic c=3f

.ends komid8_cascode
