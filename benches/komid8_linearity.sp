* KOMID8 linearity: element currents of the array block, summed a code

* ------------------------------------------------------------------
* komid8_linearity.sp    transfer curve from element currents
* ------------------------------------------------------------------

.include spice/komid8_bias.spice
.include spice/komid8_filter_bp.spice
.include spice/komid8_filter_cp.spice
.include spice/komid8_array.spice
.include spice/komid8_cascode.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------
* Master, filters, array and element cascodes
* ------------------------------------------------------------------

VDD    VDD 0 {vdd}
XBIAS  VDD 0 IREF RANGE VBPM RANGEB komid8_bias
XFBP   VDD 0 VBPM VBP RANGEB komid8_filter_bp
XFCP   VDD 0 IREF VCP RANGEB komid8_filter_cp
XARRAY VDD 0 VBP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+      SB0 SB1 SB2 SB3 komid8_array
XCAS   VDD 0 VCP S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 SB0 SB1 SB2 SB3
+      C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 B0 B1 B2 B3 komid8_cascode

* reference, current measured out of the pin
VIREF  IREF REF 0
XREF   REF 0 komid_reference

* range pin, set by alter between operating points
VRANGE SRC_RANGE 0 0
RRANGE SRC_RANGE RANGE 1k

* ------------------------------------------------------------------
* Element nets held at the switches' source voltage
* ------------------------------------------------------------------

* The switch that conducts has its gate at VSS and its n-well at VDD,
* so it is saturated at every code and holds its element net one
* body-affected VSG above VSS. Segments sit at 1.40 to 1.48 V in the
* low range and 1.64 to 1.73 V in the high range over the three corners,
* whether steered to IOUT or to the dump, and the load's 0 to 1.38 V
* moves them by at most 0.05 V. Each range's hold is therefore its
* segments' voltage, 1.45 V in the low range and 1.70 V in the high
* range. Full scale moves by 0.013 to 0.024 LSB a volt of hold, so a
* 1.0 V hold would read it about 0.01 LSB high.
VHOLD  HOLD 0 1.45
VC1    C1  HOLD 0
VC2    C2  HOLD 0
VC3    C3  HOLD 0
VC4    C4  HOLD 0
VC5    C5  HOLD 0
VC6    C6  HOLD 0
VC7    C7  HOLD 0
VC8    C8  HOLD 0
VC9    C9  HOLD 0
VC10   C10 HOLD 0
VC11   C11 HOLD 0
VC12   C12 HOLD 0
VC13   C13 HOLD 0
VC14   C14 HOLD 0
VC15   C15 HOLD 0
VB0    B0  HOLD 0
VB1    B1  HOLD 0
VB2    B2  HOLD 0
VB3    B3  HOLD 0

* ------------------------------------------------------------------
* One operating point a range, 256 codes from their sums
* ------------------------------------------------------------------

.control
set num_threads=1
set numdgt=12
set wr_singlescale
save i(viref) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vc10)
+ i(vc11) i(vc12) i(vc13) i(vc14) i(vc15) i(vb0) i(vb1) i(vb2) i(vb3)
let supply = @vdd[dc]
shell rm -f sweep.txt sums_low.txt sums_high.txt

* With optran off, an operating point that Newton, gmin and source
* stepping all miss stops with an error. Otherwise ngspice would settle
* it by a hidden transient and return that as the DC solution.
optran 1 1 1 0 1u 0

foreach range low high
  op
  set point = "$curplot"

  * a failed operating point leaves its plot's vectors empty
  let count = 0
  let count = length(i(viref)) + length(i(vc15)) + length(i(vb0))
  if count <> 3
    echo "error: $range range operating point not solved"
    quit 1
  end

  * code c takes segments 1 to c/16 and the binary bits of c mod 16
  setplot new
  let code = vector(256)
  setscale code
  let segments = floor(code / 16)
  let current = 0 * code
  let current = current + {$point}.i(vc1) * (segments ge 1)
  let current = current + {$point}.i(vc2) * (segments ge 2)
  let current = current + {$point}.i(vc3) * (segments ge 3)
  let current = current + {$point}.i(vc4) * (segments ge 4)
  let current = current + {$point}.i(vc5) * (segments ge 5)
  let current = current + {$point}.i(vc6) * (segments ge 6)
  let current = current + {$point}.i(vc7) * (segments ge 7)
  let current = current + {$point}.i(vc8) * (segments ge 8)
  let current = current + {$point}.i(vc9) * (segments ge 9)
  let current = current + {$point}.i(vc10) * (segments ge 10)
  let current = current + {$point}.i(vc11) * (segments ge 11)
  let current = current + {$point}.i(vc12) * (segments ge 12)
  let current = current + {$point}.i(vc13) * (segments ge 13)
  let current = current + {$point}.i(vc14) * (segments ge 14)
  let current = current + {$point}.i(vc15) * (segments ge 15)
  let current = current + {$point}.i(vb0) * (code - 2 * floor(code / 2))
  let current = current + {$point}.i(vb1) * (floor(code / 2) - 2 * floor(code / 4))
  let current = current + {$point}.i(vb2) * (floor(code / 4) - 2 * floor(code / 8))
  let current = current + {$point}.i(vb3) * (floor(code / 8) - 2 * floor(code / 16))
  let reference = 0 * code + {$point}.i(viref)
  wrdata sums_{$range}.txt current reference
  shell tclsh $ROOT/benches/komid8_sweep.tcl $range sums_{$range}.txt sweep.txt

  * element errors in the endpoint LSB, for reading, and the unit
  * sigma from the spread of the 15 segments of 16 units each
  let unit = current[255] / 255
  let mean = current[240] / 15
  let worst = 0
  let spread = 0
  let index = 1
  while index <= 15
    let segment = current[16 * index] - current[16 * index - 16]
    let spread = spread + (segment - mean) ^ 2
    let error = abs(segment / unit - 16)
    if error > worst
      let worst = error
    end
    let index = index + 1
  end
  let unit_sigma = 100 * sqrt(spread / 14) / mean * 4
  echo "segment_error_{$range}_lsb = $&worst"
  echo "unit_sigma_{$range}_pct = $&unit_sigma"

  let worst = 0
  let weight = 1
  while weight <= 8
    let error = abs(current[weight] / unit - weight)
    if error > worst
      let worst = error
    end
    let weight = weight * 2
  end
  echo "bit_error_{$range}_lsb = $&worst"

  * the middle carry, 127 to 128, for the spread of a carry's DNL
  let carry = (current[128] - current[127]) / unit - 1
  echo "carry_dnl_{$range}_lsb = $&carry"

  alter vrange dc = $&const.supply
  alter vhold dc = 1.70
end
.endc

.end
