* KOMID8 settling: high range, code 127 to 128 and back, aligned and skewed

* ------------------------------------------------------------------
* komid8_settle.sp    segment-carry settling into the bench load
* ------------------------------------------------------------------

.include spice/komid8_top.spice
.include benches/komid_fixture.spice
.include benches/komid8_stack_nodes.spice

* KLU in place of ngspice's default sparse solver gives the same
* solution with a third of the factor time.
.option num_threads=1 method=gear reltol=1e-4 klu

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 PIN_D6 PIN_D7
+     IOUT komid8_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* load, current measured in the resistor
VLOAD IOUT SENSE 0
XLOAD IOUT SENSE 0 komid_load

* high range; code 127, then 128 at 1 us and 2 us, and 127 again at
* 1.5 us and 2.5 us
* The second pair skews D6, D5, D4 and D7 by 0.2 ns in that order, so the
* decoder passes through code 0 on the way up and through full scale on the
* way down: every segment below the carry turns off and on again.
VHIGH  SRC_HIGH 0 {vdd}
VLOW   SRC_LOW 0 PULSE({vdd} 0 1u 1n 1n 0.499u 1u)
VD4    SRC_D4 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd}
+                   2.0004u {vdd} 2.0014u 0 2.5004u 0 2.5014u {vdd})
VD5    SRC_D5 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd}
+                   2.0002u {vdd} 2.0012u 0 2.5002u 0 2.5012u {vdd})
VD7    SRC_D7 0 PWL(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0
+                   2.0006u 0 2.0016u {vdd} 2.5006u {vdd} 2.5016u 0)
RRANGE SRC_HIGH PIN_RANGE 1k
RD0    SRC_LOW PIN_D0 1k
RD1    SRC_LOW PIN_D1 1k
RD2    SRC_LOW PIN_D2 1k
RD3    SRC_LOW PIN_D3 1k
RD4    SRC_D4 PIN_D4 1k
RD5    SRC_D5 PIN_D5 1k
RD6    SRC_LOW PIN_D6 1k
RD7    SRC_D7 PIN_D7 1k

.control
set num_threads=1

* a failed operating point stops the run instead of being settled
* by a hidden transient
optran 1 1 1 0 1u 0

save i(vload) i(viref)
tran 0.1n 3u 0 5n

* waveforms for the datasheet
set wr_singlescale wr_vecnames
wrdata settle.txt i(vload) i(viref)

* high range LSB from the pin current before the first edge
let reference = 0
meas tran reference avg i(viref) from = 0.8u to = 1u
if reference <= 0
  echo "ERROR: settle: the reference measure failed"
  quit 1
end
let lsb = 0.1 * reference

* each edge in turn: aligned up, aligned down, skewed up, skewed down
let edges = vector(4)
let times = vector(4)
let glitches = vector(4)
let edges[0] = 1u
let edges[1] = 1.5u
let edges[2] = 2u
let edges[3] = 2.5u
let index = 0
while index < 4
  let start = edges[index]
  let stop = start + 0.5u
  let hold_end = stop - 0.1u
  let hold_before = stop - 0.2u

  * final current, which must no longer move at the end of the hold
  let final = 0
  let before = 0
  meas tran final avg i(vload) from = $&hold_end to = $&stop
  meas tran before avg i(vload) from = $&hold_before to = $&hold_end
  if final <= 0 | before <= 0
    echo "ERROR: settle: a final-current measure failed at edge $&index"
    quit 1
  end
  let drift = abs(final - before) / lsb
  if drift > 0.05
    echo "ERROR: settle: the current still moves by $&drift LSB at the end of hold $&index"
    quit 1
  end

  * current before the edge
  let early = 0
  let early_start = start - 0.1u
  meas tran early avg i(vload) from = $&early_start to = $&start
  if early <= 0
    echo "ERROR: settle: the current before edge $&index was not read"
    quit 1
  end

  * last exit from the band, which must have crossed its far edge
  let above = final + lsb / 2
  let below = final - lsb / 2
  let last_above = 0
  let last_below = 0
  meas tran last_above when i(vload) = $&above cross = last from = $&start to = $&stop
  meas tran last_below when i(vload) = $&below cross = last from = $&start to = $&stop
  let far = last_above
  if early < final
    let far = last_below
  end
  if far = 0
    echo "ERROR: settle: edge $&index never crossed the far edge of its band"
    quit 1
  end
  let last = max(last_above, last_below)
  let times[index] = (last - start) * 1e9

  * glitch, the largest excursion outside the span of the two codes
  let window_end = start + 100n
  let highest = 0
  let lowest = 0
  meas tran highest max i(vload) from = $&start to = $&window_end
  meas tran lowest min i(vload) from = $&start to = $&window_end
  if highest <= 0 | lowest <= 0
    echo "ERROR: settle: a glitch measure failed at edge $&index"
    quit 1
  end
  let top = max(early, final)
  let bottom = min(early, final)
  let glitches[index] = max(highest - top, bottom - lowest) / lsb
  let index = index + 1
end

let t_up_ns = times[0]
let t_down_ns = times[1]
let t_skew_up_ns = times[2]
let t_skew_down_ns = times[3]
let t_settle_ns = max(t_up_ns, t_down_ns)
let t_settle_skew_ns = max(t_skew_up_ns, t_skew_down_ns)
let glitch_lsb = max(glitches[0], glitches[1])
let glitch_skew_lsb = max(glitches[2], glitches[3])
echo "t_up_ns = $&t_up_ns"
echo "t_down_ns = $&t_down_ns"
echo "t_skew_up_ns = $&t_skew_up_ns"
echo "t_skew_down_ns = $&t_skew_down_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "t_settle_skew_ns = $&t_settle_skew_ns"
echo "glitch_lsb = $&glitch_lsb"
echo "glitch_skew_lsb = $&glitch_skew_lsb"
.endc

.end
