* ------------------------------------------------------------------
* komid8_delay.spice    binary bits through the decoder's depth
* ------------------------------------------------------------------

.subckt komid8_delay VDD VSS D0 D1 D2 D3 E0 E1 E2 E3

* Each bit passes the decoder's four stages: input inverter, buffer
* under the load of one decoder input line, three-high gate and output
* inverter. The copied structure keeps the bits' edges among the
* segments' edges at every corner.

* input inverters, as the decoder's: the pin's 1 kOhm sees a few fF
XI0N  N0   D0  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI0P  N0   D0  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1
XI1N  N1   D1  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P  N1   D1  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1
XI2N  N2   D2  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI2P  N2   D2  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1
XI3N  N3   D3  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI3P  N3   D3  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1

* buffers, the decoder's 2u/4u buffer
XB0N  A0   N0  VSS   VSS sg13_hv_nmos w=2u   l=0.45u ng=1
XB0P  A0   N0  VDD   VDD sg13_hv_pmos w=4u   l=0.4u  ng=1
XB1N  A1   N1  VSS   VSS sg13_hv_nmos w=2u   l=0.45u ng=1
XB1P  A1   N1  VDD   VDD sg13_hv_pmos w=4u   l=0.4u  ng=1
XB2N  A2   N2  VSS   VSS sg13_hv_nmos w=2u   l=0.45u ng=1
XB2P  A2   N2  VDD   VDD sg13_hv_pmos w=4u   l=0.4u  ng=1
XB3N  A3   N3  VSS   VSS sg13_hv_nmos w=2u   l=0.45u ng=1
XB3P  A3   N3  VDD   VDD sg13_hv_pmos w=4u   l=0.4u  ng=1

* Gate loads on the buffers. A decoder input line carries about 13.5u
* of NMOS and 27u of PMOS gate, of which the gate below holds 4.5u and
* 9u, so these add the rest.
XL0N  VSS  A0  VSS   VSS sg13_hv_nmos w=9u   l=0.45u ng=2
XL0P  VDD  A0  VDD   VDD sg13_hv_pmos w=18u  l=0.4u  ng=4
XL1N  VSS  A1  VSS   VSS sg13_hv_nmos w=9u   l=0.45u ng=2
XL1P  VDD  A1  VDD   VDD sg13_hv_pmos w=18u  l=0.4u  ng=4
XL2N  VSS  A2  VSS   VSS sg13_hv_nmos w=9u   l=0.45u ng=2
XL2P  VDD  A2  VDD   VDD sg13_hv_pmos w=18u  l=0.4u  ng=4
XL3N  VSS  A3  VSS   VSS sg13_hv_nmos w=9u   l=0.45u ng=2
XL3P  VDD  A3  VDD   VDD sg13_hv_pmos w=18u  l=0.4u  ng=4

* three-high stacks both ways, sized as the decoder's three-high stacks
XG0NA Z0   A0  S0A   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG0NB S0A  A0  S0B   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG0NC S0B  A0  VSS   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG0PA R0A  A0  VDD   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG0PB R0B  A0  R0A   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG0PC Z0   A0  R0B   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG1NA Z1   A1  S1A   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG1NB S1A  A1  S1B   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG1NC S1B  A1  VSS   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG1PA R1A  A1  VDD   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG1PB R1B  A1  R1A   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG1PC Z1   A1  R1B   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG2NA Z2   A2  S2A   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG2NB S2A  A2  S2B   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG2NC S2B  A2  VSS   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG2PA R2A  A2  VDD   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG2PB R2B  A2  R2A   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG2PC Z2   A2  R2B   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG3NA Z3   A3  S3A   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG3NB S3A  A3  S3B   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG3NC S3B  A3  VSS   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG3PA R3A  A3  VDD   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG3PB R3B  A3  R3A   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1
XG3PC Z3   A3  R3B   VDD sg13_hv_pmos w=3u   l=0.4u  ng=1

* output inverters, as the decoder's: each drives one driver's input
XO0N  E0   Z0  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO0P  E0   Z0  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1
XO1N  E1   Z1  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO1P  E1   Z1  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1
XO2N  E2   Z2  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO2P  E2   Z2  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1
XO3N  E3   Z3  VSS   VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO3P  E3   Z3  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ng=1

* estimated wire loads, those of the decoder's nets of the same role
XWI0  D0   VSS cparasitic c=3f
XWI1  D1   VSS cparasitic c=3f
XWI2  D2   VSS cparasitic c=3f
XWI3  D3   VSS cparasitic c=3f
XWL0  A0   VSS cparasitic c=6f
XWL1  A1   VSS cparasitic c=6f
XWL2  A2   VSS cparasitic c=6f
XWL3  A3   VSS cparasitic c=6f
XWE0  E0   VSS cparasitic c=10f
XWE1  E1   VSS cparasitic c=10f
XWE2  E2   VSS cparasitic c=10f
XWE3  E3   VSS cparasitic c=10f

.ends komid8_delay
