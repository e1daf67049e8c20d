<!-- ------------------------------------------------------------------
     README.md    KOMID current-steering DAC, overview and set-up
     ------------------------------------------------------------------ -->

# KOMID

KOMID is a 6-bit binary-weighted current-steering DAC, sold as analog IP.
It is the programmable excitation current of a resistive-sensor interface
chip and sources 0 to 63 uA (1 uA LSB) or 0 to 252 uA (4 uA LSB) into a
grounded sensor. It is built on IHP SG13G2 with sg13_hv MOS, runs from
3.0 V to 3.6 V and is specified from -40 C to 125 C. The LSB is set by a
10 uA reference current that the IP sinks out of the IREF pin, and the
DAC has no trim.

A self-biased wide-swing cascode master turns IREF into the mirror and
cascode gate voltages. Each gate line reaches the array through an RC
filter (a PMOS in series with an rppd resistor into a cap_cmim capacitor
returned to VDD), which holds the gate-source voltage against code
kickback and supply steps. The array holds 126 cascoded PMOS half-unit
slices, and each bit's current is steered by a complementary PMOS pair to
IOUT or to the dump node, which is VSS.

```
 IREF  RANGE            VDD
   |     |
 +-+-----+----+ VBPM +-------------+ VBP  +-------------+ C0..C5 +-------------+
 | komid_bias |----->| komid_filter|----->|             |------->|             |--> IOUT
 | 20 slices  | IREF +-------------+ VCP  | komid_array |        | komid_steer |
 | R_b 55 kOhm|----->| komid_filter|----->| 126 slices  |        | 6 PMOS pairs|--> VSS
 +------------+      +-------------+      +-------------+        +------+------+
                                                                        | GP0..5, GN0..5
 D0..D5 ---------------------------------------------------> komid_driver x6
```

## 1. Results

Every figure below comes from one run of `.ci/run` on a fresh clone of
commit 17fee53 on 2026-12-24, which ran `signoff run signoff/komid.toml`
in 638 s on 8 cores and ended SIGNOFF OPEN. All figures are of the
schematic with estimated wire loads; nothing is drawn yet, so no figure
is extracted. The linearity rows ran 30 mismatch samples with fixed
seeds at each corner: the table gives the worst of the 30 (or the range
of the 30 for the signed rows); every other row is one run a corner,
without mismatch.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function.worst_error_lsb | 0.5 LSB | 0.0010 | 0.0014 | 0.0008 |
| linearity.dnl_low_lsb (worst of 30) | 0.5 LSB | 0.128 | 0.147 | 0.106 |
| linearity.dnl_high_lsb (worst of 30) | 0.5 LSB | 0.072 | 0.081 | 0.061 |
| linearity.inl_low_lsb (worst of 30) | 0.75 LSB | 0.088 | 0.102 | 0.073 |
| linearity.inl_high_lsb (worst of 30) | 0.75 LSB | 0.049 | 0.055 | 0.041 |
| linearity.fs_low_err_pct (30) | +-3 % | -0.40 to 0.44 | -0.47 to 0.50 | -0.32 to 0.38 |
| linearity.fs_high_err_pct (30) | +-3 % | -0.46 to 0.50 | -0.51 to 0.56 | -0.39 to 0.43 |
| linearity.range_ratio (30) | 3.92 to 4.08 | 3.972 to 4.012 | 3.969 to 4.015 | 3.975 to 4.008 |
| compliance.fs_change_lsb (3.0 V, -40 C) | 0.5 LSB | 0.0004 | 0.0003 | 0.0006 |
| settle.t_settle_ns | 100 ns | 9.8 | 11.2 | 8.8 |
| supply_step.peak_lsb | 1 LSB | 0.54 | 0.56 | 0.51 |
| supply.idd_ua (3.3 V, 27 C) | 600 uA | 264 | 264 | 264 |
| range_step.t_settle_us (stretch) | 2 us | 2.32 | 2.32 | 2.49 |

In the same run the settle bench also stepped back from code 32 to 31,
which took 11.7 ns at tt, 13.6 ns at slow_cold and 10.2 ns at fast_hot.
The range-change row is a stretch goal and is missed. The Verilog-A
model and its agreement row are not built. Every open item is listed in
signoff/pending, which CI prints.

## 2. Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under
`$PDK_ROOT`, tclsh and make, and the sign-off command `signoff`, which
judges every row of the specification. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that all that failed
is on the pending list.

The typical transfer curve of both ranges is run with

    make transfer

and the tests of the project's own measurement code with

    make test

which ends with a line `N passed, N failed`. `make sim BENCH=settle
CORNER=slow_cold` runs one bench at one corner, and `make check` runs the
tests and then `signoff run` on every configuration in signoff/.

## 3. Contents

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a block, and komid_array.tcl, which types out komid_array.spice |
| benches/ | one ngspice deck a row of the specification, and the bench reference and load |
| tools/dnl_inl.tcl | DNL, INL, full-scale and range-ratio extraction of a code walk |
| tests/ | tests of the extraction on synthetic staircases in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review record and the design notes |
