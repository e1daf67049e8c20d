* KOMID8 function: power-up, then the reduced code set in both ranges

* ------------------------------------------------------------------
* komid8_function.sp    whole-DAC transient walk of the reduced codes
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice

* KLU in place of ngspice's default sparse solver gives the same
* solution with a third of the factor time.
.option num_threads=1 method=gear reltol=1e-4 klu

* supply ramps from zero in 10 us, no operating point
VDD   VDD 0 PWL(0 0 10u {vdd})
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* RANGE rises after the low-range walk and is held 10 us before the second
VRANGE SRC_RANGE 0 PWL(0 0 23.5u 0 23.501u {vdd})
RRANGE SRC_RANGE PIN_RANGE 1k

* reduced code set, ascending, 250 ns a code from 12 us
* Codes: 0, each segment carry 16k - 1 and 16k, 112 to 127 (the binary
* codes under segment 8), and 255. Each list repeats from 12 us, which
* puts the high-range walk 21.5 us after the low-range one.
VD0   SRC_D0 0 PWL(0 0  12u 0  12.25u 0  12.251u {vdd}  12.5u {vdd}  12.501u 0
+     12.75u 0  12.751u {vdd}  13u {vdd}  13.001u 0  13.25u 0  13.251u {vdd}
+     13.5u {vdd}  13.501u 0  13.75u 0  13.751u {vdd}  14u {vdd}  14.001u 0
+     14.25u 0  14.251u {vdd}  14.5u {vdd}  14.501u 0  14.75u 0  14.751u {vdd}
+     15u {vdd}  15.001u 0  15.25u 0  15.251u {vdd}  15.5u {vdd}  15.501u 0
+     15.75u 0  15.751u {vdd}  16u {vdd}  16.001u 0  16.25u 0  16.251u {vdd}
+     16.5u {vdd}  16.501u 0  16.75u 0  16.751u {vdd}  17u {vdd}  17.001u 0
+     17.25u 0  17.251u {vdd}  17.5u {vdd}  17.501u 0  17.75u 0  17.751u {vdd}
+     18u {vdd}  18.001u 0  18.25u 0  18.251u {vdd}  18.5u {vdd}  18.501u 0
+     18.75u 0  18.751u {vdd}  19u {vdd}  19.001u 0  19.25u 0  19.251u {vdd}
+     19.5u {vdd}  19.501u 0  19.75u 0  19.751u {vdd}  20u {vdd}  20.001u 0
+     20.25u 0  20.251u {vdd}  20.5u {vdd}  20.501u 0  20.75u 0  20.751u {vdd}
+     21u {vdd}  21.001u 0  21.25u 0  21.251u {vdd}  21.5u {vdd}  21.501u 0
+     21.75u 0  21.751u {vdd}  22u {vdd}  22.001u 0  22.25u 0  22.251u {vdd}
+     22.5u {vdd}  22.501u 0  22.75u 0  22.751u {vdd}  23u {vdd}  23.001u 0
+     23.25u 0  23.251u {vdd}  23.5u {vdd}  23.501u 0  33.5u 0)
+     r=12u
VD1   SRC_D1 0 PWL(0 0  12u 0  12.25u 0  12.251u {vdd}  12.5u {vdd}  12.501u 0
+     12.75u 0  12.751u {vdd}  13u {vdd}  13.001u 0  13.25u 0  13.251u {vdd}
+     13.5u {vdd}  13.501u 0  13.75u 0  13.751u {vdd}  14u {vdd}  14.001u 0
+     14.25u 0  14.251u {vdd}  14.5u {vdd}  14.501u 0  14.75u 0  14.751u {vdd}
+     15u {vdd}  15.001u 0  15.25u 0  15.251u {vdd}  15.5u {vdd}  15.501u 0
+     16u 0  16.001u {vdd}  16.5u {vdd}  16.501u 0  17u 0  17.001u {vdd}
+     17.5u {vdd}  17.501u 0  18u 0  18.001u {vdd}  18.5u {vdd}  18.501u 0
+     19u 0  19.001u {vdd}  19.5u {vdd}  19.501u 0  19.75u 0  19.751u {vdd}
+     20u {vdd}  20.001u 0  20.25u 0  20.251u {vdd}  20.5u {vdd}  20.501u 0
+     20.75u 0  20.751u {vdd}  21u {vdd}  21.001u 0  21.25u 0  21.251u {vdd}
+     21.5u {vdd}  21.501u 0  21.75u 0  21.751u {vdd}  22u {vdd}  22.001u 0
+     22.25u 0  22.251u {vdd}  22.5u {vdd}  22.501u 0  22.75u 0  22.751u {vdd}
+     23u {vdd}  23.001u 0  23.25u 0  23.251u {vdd}  23.5u {vdd}  23.501u 0
+     33.5u 0)
+     r=12u
VD2   SRC_D2 0 PWL(0 0  12u 0  12.25u 0  12.251u {vdd}  12.5u {vdd}  12.501u 0
+     12.75u 0  12.751u {vdd}  13u {vdd}  13.001u 0  13.25u 0  13.251u {vdd}
+     13.5u {vdd}  13.501u 0  13.75u 0  13.751u {vdd}  14u {vdd}  14.001u 0
+     14.25u 0  14.251u {vdd}  14.5u {vdd}  14.501u 0  14.75u 0  14.751u {vdd}
+     15u {vdd}  15.001u 0  15.25u 0  15.251u {vdd}  15.5u {vdd}  15.501u 0
+     16.5u 0  16.501u {vdd}  17.5u {vdd}  17.501u 0  18.5u 0  18.501u {vdd}
+     19.5u {vdd}  19.501u 0  19.75u 0  19.751u {vdd}  20u {vdd}  20.001u 0
+     20.25u 0  20.251u {vdd}  20.5u {vdd}  20.501u 0  20.75u 0  20.751u {vdd}
+     21u {vdd}  21.001u 0  21.25u 0  21.251u {vdd}  21.5u {vdd}  21.501u 0
+     21.75u 0  21.751u {vdd}  22u {vdd}  22.001u 0  22.25u 0  22.251u {vdd}
+     22.5u {vdd}  22.501u 0  22.75u 0  22.751u {vdd}  23u {vdd}  23.001u 0
+     23.25u 0  23.251u {vdd}  23.5u {vdd}  23.501u 0  33.5u 0)
+     r=12u
VD3   SRC_D3 0 PWL(0 0  12u 0  12.25u 0  12.251u {vdd}  12.5u {vdd}  12.501u 0
+     12.75u 0  12.751u {vdd}  13u {vdd}  13.001u 0  13.25u 0  13.251u {vdd}
+     13.5u {vdd}  13.501u 0  13.75u 0  13.751u {vdd}  14u {vdd}  14.001u 0
+     14.25u 0  14.251u {vdd}  14.5u {vdd}  14.501u 0  14.75u 0  14.751u {vdd}
+     15u {vdd}  15.001u 0  15.25u 0  15.251u {vdd}  15.5u {vdd}  15.501u 0
+     17.5u 0  17.501u {vdd}  19.5u {vdd}  19.501u 0  19.75u 0  19.751u {vdd}
+     20u {vdd}  20.001u 0  20.25u 0  20.251u {vdd}  20.5u {vdd}  20.501u 0
+     20.75u 0  20.751u {vdd}  21u {vdd}  21.001u 0  21.25u 0  21.251u {vdd}
+     21.5u {vdd}  21.501u 0  21.75u 0  21.751u {vdd}  22u {vdd}  22.001u 0
+     22.25u 0  22.251u {vdd}  22.5u {vdd}  22.501u 0  22.75u 0  22.751u {vdd}
+     23u {vdd}  23.001u 0  23.25u 0  23.251u {vdd}  23.5u {vdd}  23.501u 0
+     33.5u 0)
+     r=12u
VD4   SRC_D4 0 PWL(0 0  12u 0  12.5u 0  12.501u {vdd}  13u {vdd}  13.001u 0
+     13.5u 0  13.501u {vdd}  14u {vdd}  14.001u 0  14.5u 0  14.501u {vdd}
+     15u {vdd}  15.001u 0  15.5u 0  15.501u {vdd}  19.5u {vdd}  19.501u 0
+     20u 0  20.001u {vdd}  20.5u {vdd}  20.501u 0  21u 0  21.001u {vdd}
+     21.5u {vdd}  21.501u 0  22u 0  22.001u {vdd}  22.5u {vdd}  22.501u 0
+     23u 0  23.001u {vdd}  23.5u {vdd}  23.501u 0  33.5u 0)
+     r=12u
VD5   SRC_D5 0 PWL(0 0  12u 0  13u 0  13.001u {vdd}  14u {vdd}  14.001u 0
+     15u 0  15.001u {vdd}  19.5u {vdd}  19.501u 0  20.5u 0  20.501u {vdd}
+     21.5u {vdd}  21.501u 0  22.5u 0  22.501u {vdd}  23.5u {vdd}  23.501u 0
+     33.5u 0)
+     r=12u
VD6   SRC_D6 0 PWL(0 0  12u 0  14u 0  14.001u {vdd}  19.5u {vdd}  19.501u 0
+     21.5u 0  21.501u {vdd}  23.5u {vdd}  23.501u 0  33.5u 0)
+     r=12u
VD7   SRC_D7 0 PWL(0 0  12u 0  19.5u 0  19.501u {vdd}  23.5u {vdd}  23.501u 0
+     33.5u 0)
+     r=12u
RD0   SRC_D0 PIN_D0 1k
RD1   SRC_D1 PIN_D1 1k
RD2   SRC_D2 PIN_D2 1k
RD3   SRC_D3 PIN_D3 1k
RD4   SRC_D4 PIN_D4 1k
RD5   SRC_D5 PIN_D5 1k
RD6   SRC_D6 PIN_D6 1k
RD7   SRC_D7 PIN_D7 1k

.control
set num_threads=1
save i(vload) i(viref)
* 20 ns at most: with 50 ns the power-up stops on a time step too small
* at slow_cold, in a master slice's inner node
tran 1n 45u 0 20n uic

* each code read 5 ns before the next change
* A failed meas keeps the value it had, so each starts from -1 A.
compose codes values 0 15 16 31 32 47 48 63 64 79 80 95 96 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255
shell rm -f sweep.txt
let index = 0
while index < length(codes)
  let code = codes[index]
  let tlow = 12.245u + index * 0.25u
  let thigh = tlow + 21.5u
  let il = -1
  let rl = -1
  let ih = -1
  let rh = -1
  meas tran il find i(vload) at = $&tlow
  meas tran rl find i(viref) at = $&tlow
  meas tran ih find i(vload) at = $&thigh
  meas tran rh find i(viref) at = $&thigh
  if il = -1 | rl = -1 | ih = -1 | rh = -1
    echo "ERROR: function: a read failed at code $&code"
    quit 1
  end
  echo "low $&code $&il $&rl" >> sweep.txt
  echo "high $&code $&ih $&rh" >> sweep.txt
  let index = index + 1
end
.endc

.end
