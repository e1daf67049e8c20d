* ------------------------------------------------------------------
* komid_fixture.spice    bench reference and sensor load
* ------------------------------------------------------------------

* reference sink, a cascoded NMOS mirror's 20 MOhm and 50 fF
* The output resistance is a global parameter, not a subcircuit default,
* so that a corner's params can replace it: a default would shadow it.
.param ref_ohms = 20meg
.subckt komid_reference IREF VSS
IREF  IREF VSS 10u
RREF  IREF VSS {ref_ohms}
CREF  IREF VSS 50f
.ends komid_reference

* sensor load, 5 kOhm of rppd with 2 pF; SENSE carries the resistor current
.subckt komid_load IOUT SENSE VSS
XRL  SENSE VSS VSS rppd w=2u l=38.2u b=0
XCL  IOUT VSS cap_cmim w=36.5u l=36.5u
.ends komid_load

* power-up sink, a wide-swing NMOS cascode mirror of 10 uA
* The input current comes from VDD and fades out as VDD falls to the
* input node, as a reference cell's PMOS output would, so nothing flows
* while the supply is at zero.
.subckt komid_sink IREF VDD VSS
BIN  VDD GATE I = 10u * tanh(max(v(VDD, GATE), 0) / 0.1)

* cascode gate over the mirror gate
* 0.5u x 120u of rppd: 0.56 to 0.67 V at 10 uA keeps XM2 out of triode at ff, 125 C
XRS  GATE BASE VDD rppd w=0.5u l=120u b=0

* input branch, sized as the output branch
XMC1 BASE GATE MID1 VSS sg13_hv_nmos w=4u l=1u ng=1
XM1  MID1 BASE VSS VSS sg13_hv_nmos w=8u l=4u ng=1

* output branch
* cascode 4u/1u: under 5 fF at the pin, saturated down to 1.1 V
* mirror 8u/4u: long for output resistance, wide for a low overdrive
XMC2 IREF GATE MID2 VSS sg13_hv_nmos w=4u l=1u ng=1
XM2  MID2 BASE VSS VSS sg13_hv_nmos w=8u l=4u ng=1
.ends komid_sink
