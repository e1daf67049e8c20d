* KOMID8 thermometer decoder and matching delay: table and edge times

* ------------------------------------------------------------------
* komid8_decoder.sp    decoder and delay cell against their tables
* ------------------------------------------------------------------

.include spice/komid8_decoder.spice
.include spice/komid8_delay.spice
.include spice/komid_driver_1.spice

* Logic levels and 50 % times need no tighter reltol than the default,
* and the default halves the run, which every corner of the fault repeats.
.option num_threads=1 method=gear reltol=1e-3

VDD   VDD 0 {vdd}

* ------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------

* D7..D4 walk 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 0, one code every
* 10 ns from 10 ns on, and D3..D0 carry the complement of that nibble.
* The order sends every T output both ways, puts the 7 to 8 carry and
* the fall to 0 (four stacked PMOS in the T1 gate) in the walk, and
* moves each low bit whenever its high bit moves.
VD7 SRC_D7 0 PWL(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 40n {vdd} 41n 0
+ 50n 0 51n {vdd} 60n {vdd} 61n 0 70n 0 71n {vdd} 80n {vdd} 81n 0 90n 0 91n {vdd}
+ 100n {vdd} 101n 0 110n 0 111n {vdd} 120n {vdd} 121n 0 130n 0 131n {vdd} 140n {vdd}
+ 141n 0 150n 0 151n {vdd} 160n {vdd} 161n 0)
VD6 SRC_D6 0 PWL(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 40n {vdd} 41n 0
+ 50n 0 51n {vdd} 60n {vdd} 61n 0 70n 0 71n {vdd} 90n {vdd} 91n 0 100n 0 101n {vdd}
+ 110n {vdd} 111n 0 120n 0 121n {vdd} 130n {vdd} 131n 0 140n 0 141n {vdd} 150n {vdd}
+ 151n 0)
VD5 SRC_D5 0 PWL(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 50n {vdd} 51n 0
+ 60n 0 61n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 100n {vdd} 101n 0 110n 0 111n {vdd}
+ 130n {vdd} 131n 0 140n 0 141n {vdd} 150n {vdd} 151n 0)
VD4 SRC_D4 0 PWL(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0 50n 0 51n {vdd} 70n {vdd} 71n 0
+ 90n 0 91n {vdd} 110n {vdd} 111n 0 130n 0 131n {vdd} 150n {vdd} 151n 0)
VD3 SRC_D3 0 PWL(0 {vdd} 10n {vdd} 11n 0 20n 0 21n {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd}
+ 50n {vdd} 51n 0 60n 0 61n {vdd} 70n {vdd} 71n 0 80n 0 81n {vdd} 90n {vdd} 91n 0
+ 100n 0 101n {vdd} 110n {vdd} 111n 0 120n 0 121n {vdd} 130n {vdd} 131n 0 140n 0
+ 141n {vdd} 150n {vdd} 151n 0 160n 0 161n {vdd})
VD2 SRC_D2 0 PWL(0 {vdd} 10n {vdd} 11n 0 20n 0 21n {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd}
+ 50n {vdd} 51n 0 60n 0 61n {vdd} 70n {vdd} 71n 0 90n 0 91n {vdd} 100n {vdd} 101n 0
+ 110n 0 111n {vdd} 120n {vdd} 121n 0 130n 0 131n {vdd} 140n {vdd} 141n 0 150n 0
+ 151n {vdd})
VD1 SRC_D1 0 PWL(0 {vdd} 10n {vdd} 11n 0 20n 0 21n {vdd} 30n {vdd} 31n 0 50n 0 51n {vdd}
+ 60n {vdd} 61n 0 70n 0 71n {vdd} 90n {vdd} 91n 0 100n 0 101n {vdd} 110n {vdd} 111n 0
+ 130n 0 131n {vdd} 140n {vdd} 141n 0 150n 0 151n {vdd})
VD0 SRC_D0 0 PWL(0 {vdd} 10n {vdd} 11n 0 30n 0 31n {vdd} 50n {vdd} 51n 0 70n 0 71n {vdd}
+ 90n {vdd} 91n 0 110n 0 111n {vdd} 130n {vdd} 131n 0 150n 0 151n {vdd})

RD7 SRC_D7 D7 1k
RD6 SRC_D6 D6 1k
RD5 SRC_D5 D5 1k
RD4 SRC_D4 D4 1k
RD3 SRC_D3 D3 1k
RD2 SRC_D2 D2 1k
RD1 SRC_D1 D1 1k
RD0 SRC_D0 D0 1k

* ------------------------------------------------------------------
* Decoder and delay cell
* ------------------------------------------------------------------

XDEC VDD 0 D4 D5 D6 D7 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+    komid8_decoder
XDLY VDD 0 D0 D1 D2 D3 E0 E1 E2 E3 komid8_delay

* ------------------------------------------------------------------
* Loads as in the top level
* ------------------------------------------------------------------

* switch drivers
XDRVS1  VDD 0 T1  GP1  GN1  komid_driver_1
XDRVS2  VDD 0 T2  GP2  GN2  komid_driver_1
XDRVS3  VDD 0 T3  GP3  GN3  komid_driver_1
XDRVS4  VDD 0 T4  GP4  GN4  komid_driver_1
XDRVS5  VDD 0 T5  GP5  GN5  komid_driver_1
XDRVS6  VDD 0 T6  GP6  GN6  komid_driver_1
XDRVS7  VDD 0 T7  GP7  GN7  komid_driver_1
XDRVS8  VDD 0 T8  GP8  GN8  komid_driver_1
XDRVS9  VDD 0 T9  GP9  GN9  komid_driver_1
XDRVS10 VDD 0 T10 GP10 GN10 komid_driver_1
XDRVS11 VDD 0 T11 GP11 GN11 komid_driver_1
XDRVS12 VDD 0 T12 GP12 GN12 komid_driver_1
XDRVS13 VDD 0 T13 GP13 GN13 komid_driver_1
XDRVS14 VDD 0 T14 GP14 GN14 komid_driver_1
XDRVS15 VDD 0 T15 GP15 GN15 komid_driver_1
XDRVB0  VDD 0 E0  GPB0 GNB0 komid_driver_1
XDRVB1  VDD 0 E1  GPB1 GNB1 komid_driver_1
XDRVB2  VDD 0 E2  GPB2 GNB2 komid_driver_1
XDRVB3  VDD 0 E3  GPB3 GNB3 komid_driver_1

* Switch pairs of spice/komid8_steer.spice, sources 0.3 V below VDD
* (the element nets' level), output drain at 1 V and dump at VSS.
VCS  CS 0 {vdd - 0.3}
VOUT OUT 0 1

XP1  OUT GP1  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN1  0   GN1  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP2  OUT GP2  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN2  0   GN2  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP3  OUT GP3  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN3  0   GN3  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP4  OUT GP4  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN4  0   GN4  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP5  OUT GP5  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN5  0   GN5  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP6  OUT GP6  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN6  0   GN6  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP7  OUT GP7  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN7  0   GN7  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP8  OUT GP8  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN8  0   GN8  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP9  OUT GP9  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN9  0   GN9  CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP10 OUT GP10 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN10 0   GN10 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP11 OUT GP11 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN11 0   GN11 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP12 OUT GP12 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN12 0   GN12 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP13 OUT GP13 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN13 0   GN13 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP14 OUT GP14 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN14 0   GN14 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XP15 OUT GP15 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XN15 0   GN15 CS VDD sg13_hv_pmos w=1.28u l=0.4u ng=1
XPB3 OUT GPB3 CS VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
XNB3 0   GNB3 CS VDD sg13_hv_pmos w=0.64u l=0.4u ng=1
XPB2 OUT GPB2 CS VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XNB2 0   GNB2 CS VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XPB1 OUT GPB1 CS VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XNB1 0   GNB1 CS VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XPB0 OUT GPB0 CS VDD sg13_hv_pmos w=0.32u l=0.4u ng=1
XNB0 0   GNB0 CS VDD sg13_hv_pmos w=0.32u l=0.4u ng=1

* gate routes, komid8_steer's estimates
XWGP1   GP1   0 cparasitic c=3f
XWGN1   GN1   0 cparasitic c=3f
XWGP2   GP2   0 cparasitic c=3f
XWGN2   GN2   0 cparasitic c=3f
XWGP3   GP3   0 cparasitic c=3f
XWGN3   GN3   0 cparasitic c=3f
XWGP4   GP4   0 cparasitic c=3f
XWGN4   GN4   0 cparasitic c=3f
XWGP5   GP5   0 cparasitic c=3f
XWGN5   GN5   0 cparasitic c=3f
XWGP6   GP6   0 cparasitic c=3f
XWGN6   GN6   0 cparasitic c=3f
XWGP7   GP7   0 cparasitic c=3f
XWGN7   GN7   0 cparasitic c=3f
XWGP8   GP8   0 cparasitic c=3f
XWGN8   GN8   0 cparasitic c=3f
XWGP9   GP9   0 cparasitic c=3f
XWGN9   GN9   0 cparasitic c=3f
XWGP10  GP10  0 cparasitic c=3f
XWGN10  GN10  0 cparasitic c=3f
XWGP11  GP11  0 cparasitic c=3f
XWGN11  GN11  0 cparasitic c=3f
XWGP12  GP12  0 cparasitic c=3f
XWGN12  GN12  0 cparasitic c=3f
XWGP13  GP13  0 cparasitic c=3f
XWGN13  GN13  0 cparasitic c=3f
XWGP14  GP14  0 cparasitic c=3f
XWGN14  GN14  0 cparasitic c=3f
XWGP15  GP15  0 cparasitic c=3f
XWGN15  GN15  0 cparasitic c=3f
XWGPB0  GPB0  0 cparasitic c=3f
XWGNB0  GNB0  0 cparasitic c=3f
XWGPB1  GPB1  0 cparasitic c=3f
XWGNB1  GNB1  0 cparasitic c=3f
XWGPB2  GPB2  0 cparasitic c=3f
XWGNB2  GNB2  0 cparasitic c=3f
XWGPB3  GPB3  0 cparasitic c=3f
XWGNB3  GNB3  0 cparasitic c=3f

.control
set num_threads=1
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15) v(e0) v(e1) v(e2) v(e3)
tran 100p 170n 0 1n

meas tran supply avg v(vdd) from = 0 to = 5n
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

let off_table = 0
let off_bits = 0
let missed = 0
let t_dec = 0
let t_delay = 0
let t_dec_min = 1
let t_delay_min = 1

* ------------------------------------------------------------------
* Walk
* ------------------------------------------------------------------

* Levels are read 0.5 ns before the next edge. A failed measure keeps
* its last value, so each is set first to a value that fails its test.
let state = 0
let last = 0
foreach code 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 0
  let t_edge = state * 10n
  let t_read = t_edge + 9.5n
  let t_stop = t_edge + 10n

  * pin edge, the earliest half-rail crossing of a pin that moves
  let t_pin = t_stop
  if state > 0
    foreach bit 0 1 2 3
      let moved = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
      let moved = abs(moved - floor(last / 2^$bit) + 2 * floor(last / 2^($bit + 1)))
      if moved > 0
        let high_pin = $bit + 4
        let t_cross = t_stop
        meas tran t_cross when v(d$&high_pin) = $&half cross = last from = $&t_edge to = $&t_stop
        let t_pin = (t_cross lt t_pin) * t_cross + (t_cross ge t_pin) * t_pin
        let t_cross = t_stop
        meas tran t_cross when v(d$bit) = $&half cross = last from = $&t_edge to = $&t_stop
        let t_pin = (t_cross lt t_pin) * t_cross + (t_cross ge t_pin) * t_pin
      end
    end
  end

  * thermometer outputs
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = $code ge $k
    let level = -1
    meas tran level find v(t$k) at = $&t_read
    if want > 0
      if level lt high
        let off_table = off_table + 1
      end
    else
      if level gt low
        let off_table = off_table + 1
      end
    end

    let moved = want - (last ge $k)
    if state > 0 & moved ne 0
      let t_out = -1
      meas tran t_out when v(t$k) = $&half cross = last from = $&t_edge to = $&t_stop
      if t_out gt t_pin
        let delay = t_out - t_pin
        let t_dec = (delay gt t_dec) * delay + (delay le t_dec) * t_dec
        let t_dec_min = (delay lt t_dec_min) * delay + (delay ge t_dec_min) * t_dec_min
      else
        let missed = missed + 1
      end
    end
  end

  * binary outputs, the complement of the code
  foreach bit 0 1 2 3
    let want = floor((15 - $code) / 2^$bit) - 2 * floor((15 - $code) / 2^($bit + 1))
    let was = floor((15 - last) / 2^$bit) - 2 * floor((15 - last) / 2^($bit + 1))
    let level = -1
    meas tran level find v(e$bit) at = $&t_read
    if want > 0
      if level lt high
        let off_bits = off_bits + 1
      end
    else
      if level gt low
        let off_bits = off_bits + 1
      end
    end

    if state > 0 & want ne was
      let t_out = -1
      meas tran t_out when v(e$bit) = $&half cross = last from = $&t_edge to = $&t_stop
      if t_out gt t_pin
        let delay = t_out - t_pin
        let t_delay = (delay gt t_delay) * delay + (delay le t_delay) * t_delay
        let t_delay_min = (delay lt t_delay_min) * delay + (delay ge t_delay_min) * t_delay_min
      else
        let missed = missed + 1
      end
    end
  end

  let last = $code
  let state = state + 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------

echo "off_table = $&off_table"
echo "off_bits = $&off_bits"

* edge times only when every moving output was found crossing
if missed = 0
  let t_dec_ns = t_dec * 1e9
  let t_dec_min_ns = t_dec_min * 1e9
  let t_delay_ns = t_delay * 1e9
  let t_delay_min_ns = t_delay_min * 1e9
  let skew_ns = abs(t_dec_ns - t_delay_ns)
  echo "t_dec_ns = $&t_dec_ns"
  echo "t_dec_min_ns = $&t_dec_min_ns"
  echo "t_delay_ns = $&t_delay_ns"
  echo "t_delay_min_ns = $&t_delay_min_ns"
  echo "skew_ns = $&skew_ns"
else
  echo "decoder: $&missed output edges not found"
end
.endc

.end
