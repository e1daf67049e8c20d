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
