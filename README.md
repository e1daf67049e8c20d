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
 | R_b 47 kOhm|----->| komid_filter|----->| 126 slices  |        | 6 PMOS pairs|--> VSS
 +------------+      +-------------+      +-------------+        +------+------+
                                                                        | GP0..5, GN0..5
 D0..D5 ---------------------------------------------------> komid_driver x6
```

## 1. Results

The figures below come from four runs, named in the last column. The
array and the switches are simulated from their capacitance-only
extractions in every bench, and the bias master, filters and drivers
from their schematics with estimated wire loads. The linearity rows
ran 30 mismatch samples with fixed seeds at each corner, and every
other row ran once a corner, without mismatch. The table gives the
worst figure with its corner, and the least and greatest over the
corners and samples.

| run | command |
|---|---|
| A | `signoff sim signoff/komid.toml linearity function compliance headroom settle supply_step startup supply range_step model --corner tt,slow_cold,fast_hot -j 4 --out build/char` at commit 72fee7b, 2026-12-25 |
| Y | `make yield` at commit 1c4f0d0 (the array bench with 30 samples a corner, the model bench, and 500 model sets a corner) |
| S | `signoff sim signoff/komid_steer.toml steer --corner tt,slow_cold,fast_hot -j 2` at commit 1c4f0d0 |
| X | `make crossings` at commit 57755de (KOMID Crossings Record) |

| row | limit | worst (where) | least to greatest | source | run |
|---|---|---|---|---|---|
| function_tt, function.worst_error_lsb | 0.5 LSB | 0.0029 (tt) | | extracted | A |
| function, function.worst_error_lsb | 0.5 LSB | 0.0068 (fast_hot) | 0.0017 to 0.0068 | extracted | A |
| linearity.dnl_low_lsb | 0.5 LSB | 0.152 (slow_cold) | 0.014 to 0.152 | extracted | A |
| linearity.dnl_high_lsb | 0.5 LSB | 0.087 (slow_cold) | 0.009 to 0.087 | extracted | A |
| linearity.inl_low_lsb | 0.75 LSB | 0.087 (slow_cold) | 0.011 to 0.087 | extracted | A |
| linearity.inl_high_lsb | 0.75 LSB | 0.051 (slow_cold) | 0.008 to 0.051 | extracted | A |
| linearity.fs_low_err_pct | +-3 % | 0.46 (slow_cold) | -0.39 to 0.46 | extracted | A |
| linearity.fs_high_err_pct | +-3 % | -0.57 (slow_cold) | -0.57 to 0.56 | extracted | A |
| linearity.range_ratio | 3.92 to 4.08 | 3.968 (slow_cold) | 3.968 to 4.013 | extracted | A |
| compliance.fs_change_lsb (3.0 V, -40 C) | 0.5 LSB | 0.0007 (fast_hot) | 0.0004 to 0.0007 | extracted | A |
| settle.t_settle_ns | 100 ns | 13.2 (slow_cold) | 10.8 to 13.2 | extracted | A |
| supply_step.peak_lsb | 1 LSB | 0.465 (slow_cold) | 0.428 to 0.465 | extracted | A |
| supply.idd_ua (3.3 V, 27 C) | 600 uA | 264.5 (fast_hot) | 264.2 to 264.5 | extracted | A |
| range_step.t_settle_us (stretch) | 2 us | 1.90 (fast_hot) | 1.78 to 1.90 | extracted | A |
| model.max_error_lsb | 0.1 LSB | 0.0020 (slow_cold) | 0.0012 to 0.0020 | model against extracted | A |
| supply_step_half, supply_step.peak_lsb | 0.5 LSB | 0.465 (slow_cold) | 0.428 to 0.465 | extracted | A |
| model_rout_high, model.rout_high_mohm | at least 150 MOhm | 389 (fast_hot) | 389 to 985 | extracted | A |
| compliance_voltage, headroom.compliance_v | 0.65 V | 0.483 (fast_hot) | 0.383 to 0.483 | extracted | A |
| startup_high and startup_low, startup.t_high_us and t_low_us | 20 us | 0 (every corner) | 0 to 0 | extracted | A |
| startup_iref_well and startup_vbpm_well | at least -0.3 V | 0.00002 (slow_cold) | 0.00002 to 0.00003 | extracted | A |
| array.bit_error_lsb (komid_array.toml) | 0.25 LSB | 0.076 (slow_cold) | 0.006 to 0.076 | extracted | Y |
| steer.switch_share_v (komid_steer.toml) | 0.15 V | 0.093 (slow_cold) | 0.069 to 0.093 | extracted | S |

The supply step, the thinnest binding row, has 2.15 times margin to the
specification's limit. The yield run met every linearity row in 500 of
500 model sets at each of tt, slow_cold and fast_hot, so the yield is
above 99.26 % at each corner with 95 % confidence (doc/yield.rst). At
the crossings every row was met with the 20 MOhm reference of the
conditions of use (run X), and the compliance voltage is largest at ss
with bcs passives, 125 C and 3.0 V, at 0.553 V. With a 2 MOhm
reference, outside those conditions, the supply step reads 0.854 LSB,
which meets the specification's row and misses the project's half
row.

The drawn array and switches pass DRC with zero errors and LVS, and the
planted faults fault_vbp_cap_to_vss (supply step),
fault_array_vbp_to_vss and fault_cascode_gate (output resistance of the
model row) and fault_bit_track (LVS) are caught. The linearity rows come
from a transient walk rather than a DC sweep, which is listed in
signoff/pending, which CI prints. The datasheet is doc/datasheet.rst.

## 2. Set-up

The machine must have ngspice 45 with OSDI, the IHP SG13G2 kit under
`$PDK_ROOT`, Magic 8.3, OpenVAF, tclsh, make and Python 3 with its venv
module, and the sign-off command `signoff`, which judges every row of
the specification. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that all that failed is on the
pending list. On a fresh clone two commands need no other step:

    make transfer
    make test

`make transfer` builds the array netlist, the two layouts and the
model, runs the typical linearity walk of both ranges (about 30 s),
prints the 64-code transfer table and plots it in
doc/datasheet_transfer.png. `make test` runs the tests of the
project's own measurement code and prints one line `N passed, N failed`
for each of its three test scripts. Both make a venv under build/venv
from requirements.txt (numpy, matplotlib and klayout from PyPI) the
first time they need it. A Python given as `make PYTHON=...` is used as
it is, which is how CI runs with a venv of its own. The layout plots use
`$PYTHON_EXE`, which must hold the klayout module.

`make all` types out the array netlist, draws the array and the
switches in Magic (build/layout/) and compiles the Verilog-A model with
OpenVAF (build/model/komid.osdi). `make kit-rules` measures the
latch-up rule LU.b and the wide-metal spacing rules on both drawn
blocks with the project's own script. `make sim BENCH=settle
CORNER=slow_cold` runs one bench at one corner, and `make check` runs
the tests and then `signoff run` on every configuration in signoff/.
`make layout-png` redraws the layout plots from the GDS files.

`make datasheet` reruns the benches behind the datasheet's plots and
redraws them (doc/datasheet_*.png), in about 13 minutes on 2 cores.
`make yield` draws 500 sets of unit errors at each corner and runs
them through the model (about 25 minutes on 2 cores), and doc/yield.rst
records the result. `make crossings` runs the benches once at the
crossings outside CI (slow and cold at 3.0 V, fast and hot at 3.0 V,
each MOS extreme against the opposite resistor and capacitor corner,
and the supply step with a 2 MOhm reference) through
crossings/komid_crossings.toml, in about 11 minutes on 2 cores.
doc/crossings.rst records every figure with its command. None of these
four targets runs in CI. The times are those of the runs at commits
4e10a98 to 57755de, made while other targets shared the machine.

## 3. Layout

The unit array is drawn common-centroid in Magic from the kit's
sg13_hv_pmos generator (230.28 um by 64.78 um, 14,918 um2). The 8 by 16
core is surrounded by a ring of dummy slices, with the cascodes beside
their source devices. In each column the bit tracks run on metal 4 over
a VSS shield between two VSS guards, and VBP runs between two VDD lines
over a VDD plate, so that neither gate line sees VSS. VDD enters on a
top-metal-1 bus along the bottom edge, fed from both ends, with a strap
over every column. The worst slice sits 0.049 mV from the pin at
252 uA (KOMID Design Notes, section 3.3). The plot below is made by
`make layout-png`.

![komid_array layout](doc/komid_array_layout.png)

The steering switches are drawn from the same generator as one row of
six PMOS pairs (27.28 um by 10.80 um), with the IOUT and dump tracks on
metal 3 along the row.

![komid_steer layout](doc/komid_steer_layout.png)

Both blocks pass sign-off's DRC and LVS in their own configurations
(signoff/komid_array.toml and signoff/komid_steer.toml), and every
bench of signoff/komid.toml simulates their capacitance-only
extractions. The bias master, the filters and the drivers are simulated
from their schematics with estimated wire loads.

## 4. Contents

The repository is organised as follows.

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a block, the placement map komid_map.tcl, and komid_array.tcl, which types out komid_array.spice |
| layout/ | the Magic scripts that draw the array (from the same map) and the switches, their shared drawing procedures, and the plot script |
| model/ | the Verilog-A model of the DAC |
| benches/ | one ngspice deck a row of the specification, the compliance-voltage and start-up decks, the block benches of the array and the switches, the model bench, and the bench reference, transistor sink and load |
| tools/ | DNL, INL, full-scale, range-ratio, function and model-error extraction (dnl_inl.tcl), the kit-rule script, the yield draw and driver, and the datasheet plots |
| tests/ | tests of the extraction on synthetic staircases in tests/cases/, of the kit-rule script on drawn test layouts, of the yield statistics, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole DAC, array and switches), the locked limits and the pending list |
| crossings/ | the crossings configuration, its driver, the master-margin deck, and the configuration and deck of the array's VDD drop with wire resistance |
| doc/ | the datasheet, the design review record, the design notes, the crossings record, the yield record and the plots |
