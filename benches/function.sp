* KOMID function: power-up, then every code in both ranges

* ------------------------------------------------------------------
* function.sp    whole-DAC transient walk of all codes
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

* supply ramps from zero in 10 us, no operating point
VDD   VDD 0 PWL(0 0 10u {vdd})
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* RANGE rises at 28 us and is held 10 us before the second walk
VRANGE SRC_RANGE 0 PWL(0 0 28u 0 28.001u {vdd})
RRANGE SRC_RANGE PIN_RANGE 1k

* code walks from 12 us (low range) and 38 us (high range), 250 ns a code
VD0A SRC_D0 MID_D0 PULSE(0 {vdd} 12.25u 1n 1n 249n 500n 32)
VD0B MID_D0 0      PULSE(0 {vdd} 38.25u 1n 1n 249n 500n 32)
VD1A SRC_D1 MID_D1 PULSE(0 {vdd} 12.5u  1n 1n 499n 1u 16)
VD1B MID_D1 0      PULSE(0 {vdd} 38.5u  1n 1n 499n 1u 16)
VD2A SRC_D2 MID_D2 PULSE(0 {vdd} 13u    1n 1n 999n 2u 8)
VD2B MID_D2 0      PULSE(0 {vdd} 39u    1n 1n 999n 2u 8)
VD3A SRC_D3 MID_D3 PULSE(0 {vdd} 14u    1n 1n 1.999u 4u 4)
VD3B MID_D3 0      PULSE(0 {vdd} 40u    1n 1n 1.999u 4u 4)
VD4A SRC_D4 MID_D4 PULSE(0 {vdd} 16u    1n 1n 3.999u 8u 2)
VD4B MID_D4 0      PULSE(0 {vdd} 42u    1n 1n 3.999u 8u 2)
VD5A SRC_D5 MID_D5 PULSE(0 {vdd} 20u    1n 1n 7.999u 16u 1)
VD5B MID_D5 0      PULSE(0 {vdd} 46u    1n 1n 7.999u 16u 1)
RD0  SRC_D0 PIN_D0 1k
RD1  SRC_D1 PIN_D1 1k
RD2  SRC_D2 PIN_D2 1k
RD3  SRC_D3 PIN_D3 1k
RD4  SRC_D4 PIN_D4 1k
RD5  SRC_D5 PIN_D5 1k

.control
set num_threads=1
save i(vload) i(viref)
tran 1n 54u 0 20n uic
shell rm -f sweep.txt
let code = 0
while code < 64
  let tlow = 12u + (code + 1) * 250n - 5n
  let thigh = tlow + 26u
  meas tran il find i(vload) at = $&tlow
  meas tran rl find i(viref) at = $&tlow
  meas tran ih find i(vload) at = $&thigh
  meas tran rh find i(viref) at = $&thigh
  echo "low $&code $&il $&rl" >> sweep.txt
  echo "high $&code $&ih $&rh" >> sweep.txt
  let code = code + 1
end
.endc

.end
