* ------------------------------------------------------------------
* komid_driver.spice    switch gate driver, template of each strength
* ------------------------------------------------------------------

.subckt komid_driver VDD VSS D GP GN k=1

* input buffer
* minimum hv devices: the pin's 1 kOhm sees a few fF
XI0N DB D VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P DB D VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N DI DB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P DI DB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* inverted branch
XIAN DX DI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIAP DX DI VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* buffered branch, a pass gate held on to match one inverter delay
XTGN DI VDD DY VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XTGP DI VSS DY VDD sg13_hv_pmos w=1u l=0.4u ng=1

* last stages pull down about four times harder than up
* so the switch that turns on leads and the pair never opens
XLPN GP DY VSS VSS sg13_hv_nmos w={k*1u} l=0.45u ng=1
XLPP GP DY VDD VDD sg13_hv_pmos w={k*0.6u} l=0.4u ng=1
XLNN GN DX VSS VSS sg13_hv_nmos w={k*1u} l=0.45u ng=1
XLNP GN DX VDD VDD sg13_hv_pmos w={k*0.6u} l=0.4u ng=1

.ends komid_driver
