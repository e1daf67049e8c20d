* KOMID switch drivers: where GP and GN cross on a code edge

* ------------------------------------------------------------------
* driver.sp    each driver strength into its own bit's switch pair
* ------------------------------------------------------------------

.include spice/komid_driver_1.spice
.include spice/komid_driver_2.spice
.include spice/komid_driver_4.spice

.option num_threads=1 method=gear reltol=1e-4

VDD   VDD 0 {vdd}

* Switch sources 0.3 V below VDD, about as high as a bit net can rise
* before its slices leave saturation, and both drains at 1 V.
VCS   CS 0 {vdd - 0.3}
VOUT  OUT 0 1

* D up at 10 ns and down at 40 ns through the pin's 1 kOhm
VD    SRC 0 PULSE(0 {vdd} 10n 1n 1n 29n 100n)
RD1   SRC D1 1k
RD2   SRC D2 1k
RD4   SRC D4 1k

* drivers, each into the heaviest pair that it drives
XD1   VDD 0 D1 GP1 GN1 komid_driver_1
XD2   VDD 0 D2 GP2 GN2 komid_driver_2
XD4   VDD 0 D4 GP4 GN4 komid_driver_4

* bit 3 pair for komid_driver_1
XP1   OUT GP1 CS VDD sg13_hv_pmos w=2.56u l=0.4u ng=1
XN1   OUT GN1 CS VDD sg13_hv_pmos w=2.56u l=0.4u ng=1

* bit 4 pair for komid_driver_2
XP2   OUT GP2 CS VDD sg13_hv_pmos w=5.12u l=0.4u ng=1
XN2   OUT GN2 CS VDD sg13_hv_pmos w=5.12u l=0.4u ng=1

* bit 5 pair for komid_driver_4
XP4   OUT GP4 CS VDD sg13_hv_pmos w=10.24u l=0.4u ng=2
XN4   OUT GN4 CS VDD sg13_hv_pmos w=10.24u l=0.4u ng=2

* estimated wires from the drivers to the switches, as in the top level
CGP1  GP1 0 5f
CGN1  GN1 0 5f
CGP2  GP2 0 5f
CGN2  GN2 0 5f
CGP4  GP4 0 5f
CGN4  GN4 0 5f

* Replica of the bit-3 switch for its turn-on gate voltage: the gate
* at which 0.1 uA per square flows, 0.64 uA at W/L 6.4.
VGT   GT 0 {vdd}
VTD   TD 0 1
XPT   TD GT CS VDD sg13_hv_pmos w=2.56u l=0.4u ng=1

.control
set num_threads=1
save v(vdd) v(gp1) v(gn1) v(gp2) v(gn2) v(gp4) v(gn4) i(vtd)
tran 5p 70n 0 10p

meas tran supply avg v(vdd) from = 0 to = 5n
set supply_v = "$&supply"

* GP and GN cross once on each edge, GP falling on the rising edge.
* A failed measure keeps its last value, so each is cleared first.
let worst = 0
let found = 0
foreach strength 1 2 4
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(gp$strength) = v(gn$strength) cross = 1 from = 10n to = 40n
  meas tran t_down when v(gp$strength) = v(gn$strength) cross = 1 from = 40n to = 70n
  if t_up > 0 & t_down > 0
    meas tran v_up find v(gp$strength) at = t_up
    meas tran v_down find v(gp$strength) at = t_down
    let up = v_up / supply
    let down = v_down / supply
    echo "cross_up{$strength}_frac = $&up"
    echo "cross_down{$strength}_frac = $&down"
    if up > worst
      let worst = up
    end
    if down > worst
      let worst = down
    end
    let found = found + 1
  else
    echo "driver: GP and GN of strength $strength did not cross on both edges"
  end
end

* the figure only when every strength crossed on both edges
if found = 3
  echo "cross_frac = $&worst"
end

* the replica's turn-on gate voltage, for comparison
dc vgt 0 3.6 2m
let drain = abs(i(vtd))
let v_on = -1
meas dc v_on when drain = 0.64u cross = 1
if v_on > 0
  let on = v_on / $supply_v
  echo "switch_on_frac = $&on"
end
.endc

.end
