* ------------------------------------------------------------------
* komid8_stack_nodes.spice    leak paths for the logic's stack nodes
* ------------------------------------------------------------------

* Each inner node of a series stack in the decoder and the delay cell
* gets 100 GOhm to the rail under its devices. A node between two off
* devices is held by femtoamperes of leakage alone, and the whole DAC's
* operating point then fails (KOMID Design Notes, section 5.1). ngspice
* takes a misspelt name as a new node without a word, so
* tests/komid8_stack_tests.tcl checks this list against the netlists.

* ------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------

* NMOS stacks
RDEC_N3C   XDUT.XDEC.N3C    0    100g
RDEC_N5B   XDUT.XDEC.N5B    0    100g
RDEC_N6B   XDUT.XDEC.N6B    0    100g
RDEC_N7B   XDUT.XDEC.N7B    0    100g
RDEC_N7C   XDUT.XDEC.N7C    0    100g
RDEC_N9A   XDUT.XDEC.N9A    0    100g
RDEC_N10A  XDUT.XDEC.N10A   0    100g
RDEC_N11A  XDUT.XDEC.N11A   0    100g
RDEC_N11C  XDUT.XDEC.N11C   0    100g
RDEC_N12A  XDUT.XDEC.N12A   0    100g
RDEC_N13A  XDUT.XDEC.N13A   0    100g
RDEC_N13B  XDUT.XDEC.N13B   0    100g
RDEC_N14A  XDUT.XDEC.N14A   0    100g
RDEC_N14B  XDUT.XDEC.N14B   0    100g
RDEC_N15A  XDUT.XDEC.N15A   0    100g
RDEC_N15B  XDUT.XDEC.N15B   0    100g
RDEC_N15C  XDUT.XDEC.N15C   0    100g

* PMOS stacks
RDEC_P1A   XDUT.XDEC.P1A    VDD  100g
RDEC_P1B   XDUT.XDEC.P1B    VDD  100g
RDEC_P1C   XDUT.XDEC.P1C    VDD  100g
RDEC_P2A   XDUT.XDEC.P2A    VDD  100g
RDEC_P2B   XDUT.XDEC.P2B    VDD  100g
RDEC_P3A   XDUT.XDEC.P3A    VDD  100g
RDEC_P3B   XDUT.XDEC.P3B    VDD  100g
RDEC_P4A   XDUT.XDEC.P4A    VDD  100g
RDEC_P5A   XDUT.XDEC.P5A    VDD  100g
RDEC_P5C   XDUT.XDEC.P5C    VDD  100g
RDEC_P6A   XDUT.XDEC.P6A    VDD  100g
RDEC_P7A   XDUT.XDEC.P7A    VDD  100g
RDEC_P9B   XDUT.XDEC.P9B    VDD  100g
RDEC_P9C   XDUT.XDEC.P9C    VDD  100g
RDEC_P10B  XDUT.XDEC.P10B   VDD  100g
RDEC_P11B  XDUT.XDEC.P11B   VDD  100g
RDEC_P13C  XDUT.XDEC.P13C   VDD  100g

* ------------------------------------------------------------------
* Delay cell
* ------------------------------------------------------------------

* NMOS stacks
RDLY_S0A   XDUT.XDLY.S0A    0    100g
RDLY_S0B   XDUT.XDLY.S0B    0    100g
RDLY_S1A   XDUT.XDLY.S1A    0    100g
RDLY_S1B   XDUT.XDLY.S1B    0    100g
RDLY_S2A   XDUT.XDLY.S2A    0    100g
RDLY_S2B   XDUT.XDLY.S2B    0    100g
RDLY_S3A   XDUT.XDLY.S3A    0    100g
RDLY_S3B   XDUT.XDLY.S3B    0    100g

* PMOS stacks
RDLY_R0A   XDUT.XDLY.R0A    VDD  100g
RDLY_R0B   XDUT.XDLY.R0B    VDD  100g
RDLY_R1A   XDUT.XDLY.R1A    VDD  100g
RDLY_R1B   XDUT.XDLY.R1B    VDD  100g
RDLY_R2A   XDUT.XDLY.R2A    VDD  100g
RDLY_R2B   XDUT.XDLY.R2B    VDD  100g
RDLY_R3A   XDUT.XDLY.R3A    VDD  100g
RDLY_R3B   XDUT.XDLY.R3B    VDD  100g
