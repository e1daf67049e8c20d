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
`$PDK_ROOT`, Magic 8.3, tclsh and make, and the sign-off command
`signoff`, which judges every row of the specification. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
all that failed is on the pending list. The layout plot also needs
Python with the klayout module (`$PYTHON_EXE`).

`make all` types out the array netlist and draws the array in Magic
(build/layout/komid_array.gds). The typical transfer curve of both ranges
is run with

    make transfer

and the tests of the project's own measurement code with

    make test

which ends with a line `N passed, N failed`. `make sim BENCH=settle
CORNER=slow_cold` runs one bench at one corner, and `make check` runs the
tests and then `signoff run` on every configuration in signoff/.
`make layout-png` redraws doc/komid_array_layout.png from the GDS.

`make crossings` runs the benches once at the crossings outside CI (slow
and cold at 3.0 V, fast and hot at 3.0 V, each MOS extreme against the
opposite resistor and capacitor corner, and the supply step with a
2 MOhm reference) through crossings/komid_crossings.toml, in about
9 minutes on 2 cores. doc/crossings.rst records every figure with its
command. Every row is met there, and the bias master's cascode sits
19 mV into triode in the low range at ff, 125 C with wcs resistors,
which is listed in signoff/pending.

## 3. Layout

The unit array is drawn common-centroid in Magic from the kit's
sg13_hv_pmos generator (230.28 um by 64.78 um, 14,918 um2). The 8 by 16
core is surrounded by a ring of dummy slices, with the cascodes beside
their source devices, the bit tracks on metal 4 over a VSS shield, and
VBP and VCP kept from the bit tracks by VDD lines. It passes sign-off's
DRC and LVS, and every bench of signoff/komid.toml simulates its
capacitance-only extraction. The plot below is made by `make layout-png`.

![komid_array layout](doc/komid_array_layout.png)

## 4. Contents

The repository is organised as follows.

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a block, the placement map komid_map.tcl, and komid_array.tcl, which types out komid_array.spice |
| layout/ | the Magic script that draws the array from the same map, and the plot script |
| benches/ | one ngspice deck a row of the specification, the array's block bench, and the bench reference and load |
| tools/dnl_inl.tcl | DNL, INL, full-scale, range-ratio and function-error extraction of a code walk |
| tests/ | tests of the extraction on synthetic staircases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole DAC and drawn array), the locked limits and the pending list |
| crossings/ | the crossings configuration, its driver and the master-margin deck |
| doc/ | the design review record, the design notes, the crossings record and the layout plot |
