* ------------------------------------------------------------------
* komid8_delay.spice    binary bits through the decoder's depth
* ------------------------------------------------------------------

.subckt komid8_delay VDD VSS D0 D1 D2 D3 E0 E1 E2 E3

* Four inverting stages in step with the decoder's buffer, gate and
* output inverter. The third stage is a two-high stack both ways, the
* decoder's typical gate.

* bit 0
XI0N N0 D0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P N0 D0 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XB0N A0 N0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XB0P A0 N0 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG0N Z0 A0 S0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG0M S0 A0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG0P Z0 A0 R0 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG0Q R0 A0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XO0N E0 Z0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO0P E0 Z0 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* bit 1
XI1N N1 D1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P N1 D1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XB1N A1 N1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XB1P A1 N1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG1N Z1 A1 S1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG1M S1 A1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG1P Z1 A1 R1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG1Q R1 A1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XO1N E1 Z1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO1P E1 Z1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* bit 2
XI2N N2 D2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI2P N2 D2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XB2N A2 N2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XB2P A2 N2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG2N Z2 A2 S2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG2M S2 A2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG2P Z2 A2 R2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG2Q R2 A2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XO2N E2 Z2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO2P E2 Z2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* bit 3
XI3N N3 D3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI3P N3 D3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XB3N A3 N3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XB3P A3 N3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG3N Z3 A3 S3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG3M S3 A3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG3P Z3 A3 R3 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG3Q R3 A3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XO3N E3 Z3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO3P E3 Z3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

.ends komid8_delay
