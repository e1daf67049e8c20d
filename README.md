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

Every figure below comes from one run of `.ci/run` on a fresh clone of
commit ee19bf8 on 2026-12-24, which ran `signoff run` on
signoff/komid.toml and signoff/komid_array.toml in 19 min on 8 cores.
komid.toml ended SIGNOFF OPEN, with only the model row failing, and
komid_array.toml ended SIGNOFF PASS. The array is simulated from its
capacitance-only extraction in every bench, and the bias master,
filters, switches and drivers from their schematics with estimated wire
loads. The linearity rows and the array row ran 30 mismatch samples with
fixed seeds at each corner, and every other row ran once a corner,
without mismatch. The table gives the worst figure with its corner, and
the least and greatest over the corners and samples.

| row | limit | worst (where) | least to greatest |
|---|---|---|---|
| function_tt, function.worst_error_lsb | 0.5 LSB | 0.0029 (tt) | |
| function, function.worst_error_lsb | 0.5 LSB | 0.0067 (fast_hot) | 0.0021 to 0.0067 |
| linearity.dnl_low_lsb | 0.5 LSB | 0.152 (slow_cold) | 0.014 to 0.152 |
| linearity.dnl_high_lsb | 0.5 LSB | 0.087 (slow_cold) | 0.009 to 0.087 |
| linearity.inl_low_lsb | 0.75 LSB | 0.087 (slow_cold) | 0.011 to 0.087 |
| linearity.inl_high_lsb | 0.75 LSB | 0.051 (slow_cold) | 0.008 to 0.051 |
| linearity.fs_low_err_pct | +-3 % | 0.46 (slow_cold) | -0.39 to 0.46 |
| linearity.fs_high_err_pct | +-3 % | -0.57 (slow_cold) | -0.57 to 0.56 |
| linearity.range_ratio | 3.92 to 4.08 | 3.968 (slow_cold) | 3.968 to 4.013 |
| compliance.fs_change_lsb (3.0 V, -40 C) | 0.5 LSB | 0.0006 (fast_hot) | 0.0003 to 0.0006 |
| settle.t_settle_ns | 100 ns | 12.8 (slow_cold) | 10.5 to 12.8 |
| supply_step.peak_lsb | 1 LSB | 0.79 (slow_cold) | 0.72 to 0.79 |
| supply.idd_ua (3.3 V, 27 C) | 600 uA | 264 (fast_hot) | 264 to 264 |
| range_step.t_settle_us (stretch) | 2 us | 2.04 (fast_hot), missed | 1.76 to 2.04 |
| array.bit_error_lsb (komid_array.toml) | 0.25 LSB | 0.068 (tt) | 0.007 to 0.068 |

The drawn array passed DRC with zero errors and LVS, and the planted
faults fault_vbp_cap_to_vss (supply step) and fault_bit_track (LVS) were
caught. The supply step rose from 0.56 LSB on the schematic array to
0.79 LSB on the extracted one, because the bit nets hold 144 fF to nodes
that follow VDD. The range-change row is a stretch goal and is missed
at fast_hot after three recorded attempts. The Verilog-A model, the
yield and the datasheet are not built, and the cascode tie-off fault is
not caught by any row. Every open item is listed in signoff/pending,
which CI prints.

## 2. Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under
`$PDK_ROOT`, Magic 8.3, OpenVAF, tclsh and make, and the sign-off command
`signoff`, which judges every row of the specification. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
all that failed is on the pending list. The Python scripts and tests
import numpy, matplotlib and klayout, which are installed from PyPI with

    python3 -m pip install -r requirements.txt

CI installs them the same way into a venv of its own. The layout plots
use `$PYTHON_EXE`, which must hold the klayout module.

`make all` types out the array netlist, draws the array and the
switches in Magic (build/layout/) and compiles the Verilog-A model with
OpenVAF (build/model/komid.osdi). The tests of the project's own
measurement code run with

    make test

which prints one line `N passed, N failed` for each of its three test
scripts. `make kit-rules` measures the latch-up rule LU.b and the
wide-metal spacing rules on both drawn blocks with the project's own
script. `make sim BENCH=settle CORNER=slow_cold` runs one bench at one
corner, and `make check` runs the tests and then `signoff run` on every
configuration in signoff/. `make layout-png` redraws the layout plots
from the GDS files.

The typical transfer curve of both ranges is printed as a 64-code table
and plotted in doc/datasheet_transfer.png by

    make transfer

`make datasheet` reruns the benches behind the datasheet's plots and
redraws them (doc/datasheet_*.png), in about 22 minutes on 2 cores.
`make yield` draws 500 sets of unit errors at each corner and runs
them through the model (about an hour on 2 cores), and doc/yield.rst
records the result. `make crossings` runs the benches once at the
crossings outside CI (slow and cold at 3.0 V, fast and hot at 3.0 V,
each MOS extreme against the opposite resistor and capacitor corner,
and the supply step with a 2 MOhm reference) through
crossings/komid_crossings.toml, in about 8 minutes on 2 cores.
doc/crossings.rst records every figure with its command. None of these
four targets runs in CI.

## 3. Layout

The unit array is drawn common-centroid in Magic from the kit's
sg13_hv_pmos generator (230.28 um by 64.78 um, 14,918 um2). The 8 by 16
core is surrounded by a ring of dummy slices, with the cascodes beside
their source devices, the bit tracks on metal 4 over a VSS shield, and
VBP and VCP kept from the bit tracks by VDD lines. The plot below is
made by `make layout-png`.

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
| benches/ | one ngspice deck a row of the specification, the block benches of the array and the switches, the model bench, and the bench reference and load |
| tools/ | DNL, INL, full-scale, range-ratio, function and model-error extraction (dnl_inl.tcl), the kit-rule script, the yield draw and driver, and the datasheet plots |
| tests/ | tests of the extraction on synthetic staircases in tests/cases/, of the kit-rule script on drawn test layouts, of the yield statistics, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole DAC, array and switches), the locked limits and the pending list |
| crossings/ | the crossings configuration, its driver and the master-margin deck |
| doc/ | the datasheet, the design review record, the design notes, the crossings record, the yield record and the plots |
