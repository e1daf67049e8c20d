* ------------------------------------------------------------------
* komid8_decoder.spice    4-to-15 thermometer decoder, static CMOS
* ------------------------------------------------------------------

.subckt komid8_decoder VDD VSS D4 D5 D6 D7 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15

* ------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------

* first inverters at minimum: the pin's 1 kOhm sees a few fF
XIAN NA D7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIAP NA D7 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XIBN NB D6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIBP NB D6 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XICN NC D5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XICP NC D5 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XIDN ND D4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIDP ND D4 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* second inverters four times wider: each drives 8 to 15 gates,
* 30u to 45u of gate width
XBAN A NA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XBAP A NA VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XBBN B NB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XBBP B NB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XBCN C NC VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XBCP C NC VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XBDN D ND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XBDP D ND VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1

* ------------------------------------------------------------------
* Complex gates, one a segment
* ------------------------------------------------------------------

* Code A B C D (A the MSB). Gate k pulls its node Zk low exactly when
* the code is k or more. A device in a series stack of n is n times as
* wide as in the 0.5u/1u inverter, so every gate drives about as hard
* as that inverter.

* Z1 = not (A + B + C + D)
XG1NA Z1 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG1NB Z1 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG1NC Z1 C VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG1ND Z1 D VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG1PA P1A A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XG1PB P1B B P1A VDD sg13_hv_pmos w=4u l=0.4u ng=1
XG1PC P1C C P1B VDD sg13_hv_pmos w=4u l=0.4u ng=1
XG1PD Z1 D P1C VDD sg13_hv_pmos w=4u l=0.4u ng=1

* Z2 = not (A + B + C)
XG2NA Z2 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG2NB Z2 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG2NC Z2 C VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG2PA P2A A VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG2PB P2B B P2A VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG2PC Z2 C P2B VDD sg13_hv_pmos w=3u l=0.4u ng=1

* Z3 = not (A + B + C D)
XG3NA Z3 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG3NB Z3 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG3NC Z3 C N3C VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG3ND N3C D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG3PA P3A A VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG3PB P3B B P3A VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG3PC Z3 C P3B VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG3PD Z3 D P3B VDD sg13_hv_pmos w=3u l=0.4u ng=1

* Z4 = not (A + B)
XG4NA Z4 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG4NB Z4 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG4PA P4A A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG4PB Z4 B P4A VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Z5 = not (A + B (C + D))
XG5NA Z5 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG5NB Z5 B N5B VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG5NC N5B C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG5ND N5B D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG5PA P5A A VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG5PB Z5 B P5A VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG5PC P5C C P5A VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG5PD Z5 D P5C VDD sg13_hv_pmos w=3u l=0.4u ng=1

* Z6 = not (A + B C)
XG6NA Z6 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG6NB Z6 B N6B VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG6NC N6B C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG6PA P6A A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG6PB Z6 B P6A VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG6PC Z6 C P6A VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Z7 = not (A + B C D)
XG7NA Z7 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG7NB Z7 B N7B VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG7NC N7B C N7C VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG7ND N7C D VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG7PA P7A A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG7PB Z7 B P7A VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG7PC Z7 C P7A VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG7PD Z7 D P7A VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Z8 = not A
XG8NA Z8 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XG8PA Z8 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* Z9 = not (A (B + C + D))
XG9NA Z9 A N9A VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG9NB N9A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG9NC N9A C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG9ND N9A D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG9PA Z9 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG9PB P9B B VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG9PC P9C C P9B VDD sg13_hv_pmos w=3u l=0.4u ng=1
XG9PD Z9 D P9C VDD sg13_hv_pmos w=3u l=0.4u ng=1

* Z10 = not (A (B + C))
XG10NA Z10 A N10A VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG10NB N10A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG10NC N10A C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG10PA Z10 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG10PB P10B B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG10PC Z10 C P10B VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Z11 = not (A (B + C D))
XG11NA Z11 A N11A VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG11NB N11A B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG11NC N11A C N11C VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG11ND N11C D VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG11PA Z11 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG11PB P11B B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG11PC Z11 C P11B VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG11PD Z11 D P11B VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Z12 = not (A B)
XG12NA Z12 A N12A VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG12NB N12A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG12PA Z12 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG12PB Z12 B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* Z13 = not (A B (C + D))
XG13NA Z13 A N13A VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG13NB N13A B N13B VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG13NC N13B C VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG13ND N13B D VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG13PA Z13 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG13PB Z13 B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG13PC P13C C VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG13PD Z13 D P13C VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Z14 = not (A B C)
XG14NA Z14 A N14A VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG14NB N14A B N14B VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG14NC N14B C VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XG14PA Z14 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG14PB Z14 B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG14PC Z14 C VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* Z15 = not (A B C D)
XG15NA Z15 A N15A VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG15NB N15A B N15B VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG15NC N15B C N15C VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG15ND N15C D VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG15PA Z15 A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG15PB Z15 B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG15PC Z15 C VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XG15PD Z15 D VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* ------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------

* minimum hv devices: each drives one driver's input inverter
XO1N  T1  Z1  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO1P  T1  Z1  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO2N  T2  Z2  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO2P  T2  Z2  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO3N  T3  Z3  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO3P  T3  Z3  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO4N  T4  Z4  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO4P  T4  Z4  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO5N  T5  Z5  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO5P  T5  Z5  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO6N  T6  Z6  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO6P  T6  Z6  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO7N  T7  Z7  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO7P  T7  Z7  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO8N  T8  Z8  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO8P  T8  Z8  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO9N  T9  Z9  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO9P  T9  Z9  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO10N T10 Z10 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO10P T10 Z10 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO11N T11 Z11 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO11P T11 Z11 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO12N T12 Z12 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO12P T12 Z12 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO13N T13 Z13 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO13P T13 Z13 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO14N T14 Z14 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO14P T14 Z14 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XO15N T15 Z15 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XO15P T15 Z15 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------

* pin routes, short: the code pins sit on the edge beside the decoder
XWI4   D4   VSS cparasitic c=3f
XWI5   D5   VSS cparasitic c=3f
XWI6   D6   VSS cparasitic c=3f
XWI7   D7   VSS cparasitic c=3f

* input lines, each across the 15 gates, about 60 um at 0.1 fF/um
XWLA   A    VSS cparasitic c=6f
XWLB   B    VSS cparasitic c=6f
XWLC   C    VSS cparasitic c=6f
XWLD   D    VSS cparasitic c=6f

* Output routes to the drivers. The decoder sits at the middle of a row
* of 19 drivers 9 um wide, so the longest route is about 90 um; every
* output takes that, so their skew stays the decoder's own.
XWT1   T1   VSS cparasitic c=10f
XWT2   T2   VSS cparasitic c=10f
XWT3   T3   VSS cparasitic c=10f
XWT4   T4   VSS cparasitic c=10f
XWT5   T5   VSS cparasitic c=10f
XWT6   T6   VSS cparasitic c=10f
XWT7   T7   VSS cparasitic c=10f
XWT8   T8   VSS cparasitic c=10f
XWT9   T9   VSS cparasitic c=10f
XWT10  T10  VSS cparasitic c=10f
XWT11  T11  VSS cparasitic c=10f
XWT12  T12  VSS cparasitic c=10f
XWT13  T13  VSS cparasitic c=10f
XWT14  T14  VSS cparasitic c=10f
XWT15  T15  VSS cparasitic c=10f

.ends komid8_decoder
