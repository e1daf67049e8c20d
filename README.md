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
 +-+-----+----+ VBPM +---------------+ VBP  +-------------+ C0..C5 +-------------+
 | komid_bias |----->|komid_filter_bp|----->|             |------->|             |--> IOUT
 | 20 slices  | IREF +---------------+ VCP  | komid_array |        | komid_steer |
 | R_b 47 kOhm|----->|komid_filter_cp|----->| 126 slices  |        | 6 PMOS pairs|--> VSS
 +------------+      +---------------+      +-------------+        +------+------+
                                                                          | GP0..5, GN0..5
 D0..D5 -----------------------------------------------> komid_driver_1 x4, _2, _4
```

## 1. Results

KOMID is one drawn macro of 236.00 um by 158.46 um (37,397 um2, against
a budget of 40,000 um2), and every bench of signoff/komid.toml simulates
its flat capacitance-only extraction. The figures below come from the
runs named in the last column. The linearity rows ran 30 mismatch
samples with fixed seeds at each corner, and every other row ran once a
corner, without mismatch. The table gives the worst figure with its
corner, and the least and greatest over the corners and samples.

| run | command |
|---|---|
| M | `signoff sim signoff/komid.toml linearity function compliance headroom settle supply_step startup supply range_step model --corner tt,slow_cold,fast_hot -j 5 --out build/char` at commit 51d9e71, 2026-12-25 (12 min 10 s on five cores) |
| Y | `make yield` at commit 329968a (the array bench with 30 samples a corner, the model bench on the macro, and 500 model sets a corner) |
| S | `signoff sim signoff/komid_steer.toml steer --corner tt,slow_cold,fast_hot -j 2` at commit 1c4f0d0 |
| L | `signoff run signoff/komid_bias.toml -j 3`, and the same for komid_filter.toml and komid_driver.toml, at commit 329968a; `signoff run signoff/komid_top.toml -j 3` at commit b665ff5 |
| X | `make crossings` at commit 329968a (KOMID Crossings Record) |

| row | limit | worst (where) | least to greatest | source | run |
|---|---|---|---|---|---|
| function_tt, function.worst_error_lsb | 0.5 LSB | 0.0029 (tt) | | extracted macro | M |
| function, function.worst_error_lsb | 0.5 LSB | 0.0068 (fast_hot) | 0.0017 to 0.0068 | extracted macro | M |
| linearity.dnl_low_lsb | 0.5 LSB | 0.171 (slow_cold) | 0.020 to 0.171 | extracted macro | M |
| linearity.dnl_high_lsb | 0.5 LSB | 0.092 (slow_cold) | 0.014 to 0.092 | extracted macro | M |
| linearity.inl_low_lsb | 0.75 LSB | 0.086 (slow_cold) | 0.015 to 0.086 | extracted macro | M |
| linearity.inl_high_lsb | 0.75 LSB | 0.046 (slow_cold) | 0.010 to 0.046 | extracted macro | M |
| linearity.fs_low_err_pct | +-3 % | -0.72 (slow_cold) | -0.72 to 0.52 | extracted macro | M |
| linearity.fs_high_err_pct | +-3 % | -0.68 (slow_cold) | -0.68 to 0.27 | extracted macro | M |
| linearity.range_ratio | 3.92 to 4.08 | 3.974 (slow_cold) | 3.974 to 4.016 | extracted macro | M |
| compliance.fs_change_lsb (3.0 V, -40 C) | 0.5 LSB | 0.0007 (fast_hot) | 0.0004 to 0.0007 | extracted macro | M |
| settle.t_settle_ns | 100 ns | 13.0 (slow_cold) | 10.7 to 13.0 | extracted macro | M |
| supply_step.peak_lsb | 1 LSB | 0.311 (fast_hot) | 0.297 to 0.311 | extracted macro | M |
| supply.idd_ua (3.3 V, 27 C) | 600 uA | 264.5 (fast_hot) | 264.2 to 264.5 | extracted macro | M |
| range_step.t_settle_us (stretch) | 2 us | 1.91 (fast_hot) | 1.79 to 1.91 | extracted macro | M |
| model.max_error_lsb | 0.1 LSB | 0.0017 (slow_cold) | 0.0012 to 0.0017 | model against extracted macro | M |
| supply_step_half, supply_step.peak_lsb | 0.5 LSB | 0.311 (fast_hot) | 0.297 to 0.311 | extracted macro | M |
| model_rout_high, model.rout_high_mohm | at least 150 MOhm | 390 (fast_hot) | 390 to 985 | extracted macro | M |
| compliance_voltage, headroom.compliance_v | 0.65 V | 0.483 (fast_hot) | 0.383 to 0.483 | extracted macro | M |
| startup_high and startup_low, startup.t_high_us and t_low_us | 20 us | 0 (every corner) | 0 to 0 | extracted macro | M |
| startup_iref_well and startup_vbpm_well | at least -0.3 V | 0.00003 (slow_cold) | 0.00003 to 0.00004 | extracted macro | M |
| area, komid_top.area_um2 | 40,000 um2 | 37,397 | | drawn macro | L |
| bit_weight on the macro (komid_top.toml) | 0.25 LSB | 0.00001 (fast_hot) | | extracted macro | L |
| array.bit_error_lsb (komid_array.toml) | 0.25 LSB | 0.076 (slow_cold) | 0.006 to 0.076 | extracted array | Y |
| steer.switch_share_v (komid_steer.toml) | 0.15 V | 0.093 (slow_cold) | 0.069 to 0.093 | extracted switches | S |
| mirror_ratio, bias.range_ratio (komid_bias.toml) | 3.92 to 4.08 | 3.964 (slow_cold) | 3.964 to 4.031 | extracted master | L |
| bp_hold and cp_hold (komid_filter.toml) | 1.0 mV and 20 mV | 0.73 and 6.62 (fast_hot) | 0.55 to 0.73, 5.80 to 6.62 | extracted filters | L |
| gate_crossing, driver.cross_frac (komid_driver.toml) | 0.45 of VDD | 0.302 (slow_cold) | 0.258 to 0.302 | extracted drivers | L |

Every binding row of the specification keeps at least twice its
margin, and the supply step, the thinnest, 3.2 times. The range
change's stretch row keeps 4 % (1.91 us against 2 us). Of the project's own rows,
compliance_voltage (0.483 V against 0.65 V), the area, and the block
rows bp_hold and gate_crossing keep less than twice. The extraction
holds no well capacitance, and with an estimate of the filters' two IN
well junctions the supply step reads 0.354 to 0.369 LSB (KOMID Design
Notes, section 3.7.4). The yield run met every linearity row in 500 of
500 model sets at each of tt, slow_cold and fast_hot, so the yield is
above 99.26 % at each corner with 95 % confidence (doc/yield.rst). At
the crossings every row of run X was met with the 20 MOhm reference of
the conditions of use. Run X leaves out the range change, which misses
its 2 us stretch row at ss, 125 C and 3.0 V with wcs passives. The
compliance voltage is largest at ss with bcs passives, 125 C and 3.0 V,
at 0.553 V. With a 2 MOhm reference, outside those conditions, the
supply step reads 0.854 LSB, which meets the specification's row and
misses the project's half row.

Every drawn block and the macro pass DRC with zero errors and LVS, and
the macro's LEF abstract passes the lef check. The planted faults
fault_vbp_cap_to_vss (supply step, through the VBP filter's layout),
fault_array_vbp_to_vss and fault_cascode_gate (output resistance of the
model row, through the macro's layout) and fault_bit_track (LVS) are
caught. signoff/pending, which CI prints, lists the linearity rows'
transient walk in place of a DC sweep. A fault of the VBP route over
VSS is not planted, because this floor plan cannot make it fail a row
(KOMID Design Notes, section 3.8). The datasheet is doc/datasheet.rst.

## 2. Set-up

The machine must have ngspice 45 with OSDI, the IHP SG13G2 kit under
`$PDK_ROOT`, Magic 8.3, OpenVAF, Yosys, Icarus Verilog, tclsh, make and
Python 3 with its venv module, and the sign-off command `signoff`, which judges every row of
the specification. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that all that failed is on the
pending list. On a fresh clone two commands need no other step:

    make transfer
    make test

`make transfer` builds the netlists, the layouts and the model, runs the typical linearity walk of both ranges (about 30 s),
prints the 64-code transfer table and plots it in
doc/datasheet_transfer.png. `make test` runs the tests of the
project's own measurement code and prints one line `N passed, N failed`
for each of its four test scripts. Both make a venv under build/venv
from requirements.txt (numpy and matplotlib from PyPI) the first time
they need it. A Python given as `make PYTHON=...` is used as
it is, which is how CI runs with a venv of its own. The layout plots use
`$PYTHON_EXE`, which must hold the klayout module.

`make all` types out the array, filter and driver netlists, draws the
eight leaf cells and the macro in Magic (build/layout/) with the
macro's LEF abstract (build/lef/komid_top.lef), and compiles the
Verilog-A model with OpenVAF (build/model/komid.osdi). `make layout`
draws the layouts alone. `make sim BENCH=settle CORNER=slow_cold` runs
one bench at one corner, and `make check` runs the tests and then
`signoff run` on every configuration in signoff/.
`make layout-png` redraws the layout plots from the GDS files.

`make datasheet` reruns the benches behind the datasheet's plots and
redraws them (doc/datasheet_*.png), in about 11 minutes on 2 cores.
`make yield` draws 500 sets of unit errors at each corner and runs
them through the model (about 21 minutes on 2 cores), and doc/yield.rst
records the result. `make crossings` runs the benches once at the
crossings outside CI (slow and cold at 3.0 V, fast and hot at 3.0 V,
each MOS extreme against the opposite resistor and capacitor corner,
and the supply step with a 2 MOhm reference) through
crossings/komid_crossings.toml, in about 9 minutes on 2 cores.
doc/crossings.rst records every figure with its command. The times are
those of the three runs at commit 329968a, made side by side on the
same machine. `make komid8-crossings` runs KOMID8's whole-DAC benches,
its linearity bench without mismatch and its master margins at the same
crossings through crossings/komid8_crossings.toml (about 18 minutes on
2 cores at commit 6fb6f3b), whose figures are in the KOMID Crossings
Record, section 5. `make komid8-walk` walks all 512 states of KOMID8 at tt,
or at the corner given as CORNER, and compares each code with the
element sums of its linearity bench (about 20 minutes a corner on one
core). None of these six targets runs in CI.

## 3. Layout

The macro is placed and joined by layout/komid_top.tcl in Magic from the
GDS of its eight leaf cells, each drawn from the kit's generators by a
short script of its own. The array sits in the middle. Below it the VBP
filter, the bias master and the VCP filter sit in one band, and each
filter's output rises 9.5 um straight up on metal 4 over VDD into the
array's gate bus, so VBP holds 3.0 fF to VSS in all. Above the array the
switches sit upside down beside the bit buses, with the six drivers
above them and the code and range pins on the top edge. IREF and IOUT
leave on the bottom edge, and VDD (top metal 1) and VSS (metal 1) run
down both sides. The script also writes the LEF abstract (CLASS BLOCK,
each pin on its own metal, the rest under OBS). The plot below is made
by `make layout-png`.

![komid_top layout](doc/komid_top_layout.png)

The leaves are listed in the following table with their sizes and
configurations. Each passes sign-off's DRC and LVS in its own
configuration with one row on the block alone, and
signoff/komid_top.toml checks the macro's DRC, LVS, LEF and the bit
weights on its extraction.

| cell | size (um) | drawn by | configuration |
|---|---|---|---|
| komid_array | 230.28 x 64.78 | layout/komid_array.tcl | signoff/komid_array.toml |
| komid_steer | 27.28 x 10.80 | layout/komid_steer.tcl | signoff/komid_steer.toml |
| komid_bias | 99.00 x 29.80 | layout/komid_bias.tcl | signoff/komid_bias.toml |
| komid_filter_bp, komid_filter_cp | 52.76 x 53.96, 46.76 x 47.96 | layout/komid_filter.tcl | signoff/komid_filter.toml |
| komid_driver_1, _2, _4 | 9.02 x 11.40 | layout/komid_driver.tcl | signoff/komid_driver.toml |
| komid_top | 236.00 x 158.46 | layout/komid_top.tcl | signoff/komid_top.toml, signoff/komid.toml |

The unit array is drawn common-centroid, with its 8 by 16 core inside a
ring of dummy slices. The bit tracks run on metal 4 over a VSS shield
between two VSS guards, and VBP runs between two VDD lines over a VDD
plate. VDD enters on a top-metal-1 bus fed from both ends, and the
worst slice sits 0.049 mV from the pin at 252 uA (KOMID Design Notes,
section 3.3). The master's 20 slices are drawn as the array's, with the
5 fixed slices spread one a column about the centre of four rows. The
datasheet shows every leaf.

## 4. KOMID8

KOMID8 is the segmented 8-bit member of the family, with KOMID's two
full scales at four times the resolution: 0 to 63.75 uA (0.25 uA LSB)
or 0 to 255 uA (1 uA LSB), set by the same 10 uA reference sunk out of
IREF. Its four MSBs (D4 to D7) are thermometer-decoded into 15 equal
segments of 16 LSB, and its four LSBs (D0 to D3) steer binary elements
of 1 to 8 LSB. It reuses KOMID's source device, its gate-filter
template, its weakest switch driver and its bench fixture. Every block
is a schematic so far, simulated with estimated wire loads taken from
KOMID's extractions, and KOMID8 is not drawn.

The array holds 510 source devices alone, spread about its centre.
Each element's devices drain onto a source net (S1 to S15, SB0 to SB3)
that follows VDD and is routed over VDD metal, and each element's
cascode sits beside its switch pair at KOMID's high-range slice
density of 2 uA/um, so the element nets between cascode and switches
are short. A supply step then finds little capacitance between the
element nets, which stay near a fixed voltage, and nodes that follow
VDD. The master's 80 source devices drain onto one group cascode for
the 20 fixed and one for the 60 switched slices, at the same density.
The array and the master are typed out from one placement map
(spice/komid8_map.tcl), in which every element's centroid is the
array's centre and the segments' mean-square radii agree within 3.4 %.
The decoder and the delay cell are static 3.3 V CMOS from sg13_hv
devices, because the kit's standard cells are 1.2 V only. The
decoder's function is also written in SystemVerilog
(rtl/komid8_decoder.sv), which Yosys synthesises without warning and
Icarus checks over all 16 codes.

```
 IREF  RANGE           VDD
   |     |
 +-+-----+-----+ VBPM +----------------+ VBP  +--------------+ S1..S15 +------------------+
 | komid8_bias |----->|komid8_filter_bp|----->| komid8_array | SB0..SB3| komid8_steer     |--> IOUT
 | 80 slices   |      +----------------+      | 510 source   |-------->| 19 cascodes      |
 | R_b 43 kOhm | IREF +----------------+ VCP  | devices      |         | C1..C15, B0..B3  |
 |             |----->|komid8_filter_cp|----+ +--------------+    +--->| 19 PMOS pairs    |--> VSS
 +-------------+      +----------------+    +---------------------+    +--------+---------+
                                                                                | GP, GN
 D4..D7 --> komid8_decoder --T1..T15--> komid_driver_1 x15 ---------------------+
 D0..D3 --> komid8_delay   --E0..E3---> komid_driver_1 x4  ---------------------+
```

The blocks are listed in the following table with their files.

| block | content | file |
|---|---|---|
| komid8_bias | 80 master source devices, group cascodes of 5u and 15u, R_b of 82.5 um of rppd (about 43 kOhm), range switch, RANGE buffer | spice/komid8_bias.spice, typed out by komid8_bias.tcl |
| komid8_filter_bp, komid8_filter_cp | KOMID's filter at 12 um square with 12 um of rppd, and 62 um square (5.8 pF) with 2 um | typed out by spice/komid_sizes.tcl |
| komid8_array | 510 source devices of 4u/4u, S1 to S15 of 32 each, SB0 to SB3 of 2 to 16 | spice/komid8_array.spice, typed out by komid8_array.tcl |
| komid8_cascode | one cascode an element at 2 uA/um, 8u/0.5u a segment, 4u to 0.5u for the bits | spice/komid8_cascode.spice |
| komid8_steer | the cascodes, 15 segment pairs of 1.28u/0.4u, bit pairs of 0.32u to 0.64u | spice/komid8_steer.spice |
| komid8_decoder | input buffers, one complex gate a segment, output inverters | spice/komid8_decoder.spice |
| komid8_delay | the decoder's path for each binary bit | spice/komid8_delay.spice |
| komid_driver_1 | KOMID's driver, one a switch pair | spice/komid_driver_1.spice |

### 4.1 Results

signoff/komid8.toml holds KOMID8's own rows, each with its reason, at
tt, slow_cold and fast_hot, with KOMID's bench reference and load.
The linearity rows come from the element currents of an array block
bench, two operating points a sample with 30 mismatch samples a corner,
and the function rows walk a reduced code set (0, 255, every segment
carry and the 16 codes from 112 to 127) on the whole DAC from a VDD
ramp. The figures below come from the runs named in the last column,
all on the schematics with their wire loads.

| run | command |
|---|---|
| N | `signoff run signoff/komid8.toml -j 5` at commit 3d58e5d (7 min 31 s on five cores) |
| W | `make komid8-walk CORNER=tt` and `CORNER=slow_cold` at commit 71a2463, whose netlists are those of commit 3d58e5d (21 min and 20 min on one core each) |
| X | `make komid8-crossings` at commit 6fb6f3b, whose netlists and benches are those of commit 3d58e5d (18 min on 2 cores; KOMID Crossings Record, section 5) |

The following table gives each row with its figure at the three
corners. The linearity figures are the worst of 30 samples.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| function_tt and function, worst code off its ideal | 0.5 LSB | 0.018 | 0.010 | 0.151 | N |
| dnl_low | 0.5 LSB | 0.220 | 0.258 | 0.178 | N |
| dnl_high | 0.5 LSB | 0.139 | 0.158 | 0.120 | N |
| inl_low | 0.75 LSB | 0.266 | 0.314 | 0.214 | N |
| inl_high | 0.75 LSB | 0.168 | 0.190 | 0.143 | N |
| fs_low, against 6.375 x IREF | +-3 % | -0.37 to 0.47 | -0.45 to 0.55 | -0.29 to 0.39 | N |
| fs_high, against 25.5 x IREF | +-3 % | -0.34 to 0.64 | -0.40 to 0.73 | -0.21 to 0.57 | N |
| range_ratio | 3.92 to 4.08 | 3.972 to 4.010 | 3.968 to 4.013 | 3.979 to 4.010 | N |
| decoder, outputs off the table | 0 | 0 | 0 | 0 | N |
| rtl_synth_warnings, rtl_sim_mismatches | 0 | 0 and 0 (no corner) | | | N |
| compliance (3.0 V, -40 C) | 0.5 LSB | 0.0020 | 0.0014 | 0.0028 | N |
| compliance_partial, code 127 low range | 0.5 LSB | 0.0008 | 0.0006 | 0.0025 | N |
| settle, 127 to 128 and back | 100 ns | 7.0 | 8.7 | 5.2 | N |
| settle_skew, MSB pins 0.2 ns apart | 100 ns | 28.3 | 32.3 | 25.0 | N |
| supply_step, low range | 4 LSB | 1.55 | 1.66 | 1.42 | N |
| supply_step_stretch | 2 LSB | 1.55 | 1.66 | 1.42 | N |
| supply_step_high, high range | 2 LSB | 1.10 | 1.12 | 1.06 | N |
| supply_step_high_stretch | 1 LSB | 1.10 | 1.12 | 1.06 | N, missed |
| supply (3.3 V, 27 C) | 600 uA | 267.7 | 267.6 | 267.9 | N |
| range_settle | 4 us | 3.31 | 3.46 | 3.50 | N |
| model | 0.1 LSB | not built | | | |
| walk of all 512 states against the element sums | 0.02 LSB | 0.0020 (high range, code 255) | 0.0033 (high range, code 254) | not run | W |
| least master drain margin, 30 samples | positive | 14.3 mV, fixed source devices at ss, 125 C, bcs; 16.2 mV, switched cascodes at ff, 125 C, wcs | | | X |

Every row is met except two. The high range's 1 LSB stretch row of the
supply step is missed at every corner by up to 0.12 LSB: the bench
reference's 50 fF draws its charge out of the VCP capacitor during the
step, and the master makes it up through R_b, which the array copies.
A larger VCP capacitor meets the stretch row but takes the range change
to 3.84 us against its 4 us row (KOMID Design Notes, section 5.11).
The model row waits for KOMID8's Verilog-A model. Both stand in
signoff/pending with the missing OpenROAD flow, which the kit's 1.2 V
cells cannot serve, and the layout, which is not drawn. The supply
step keeps 2.4 times its margin in the low range and 1.8 times in the
high range, and the range change 1.14 times. Before the cascodes moved,
the first cut with the same wire loads read 3.57 to 3.78 LSB of supply
step (run B of the design notes, section 5.9). The planted fault
fault_decoder_swap (two thermometer outputs exchanged) is caught by the
decoder row. At the crossings (run X) every row is met with the
20 MOhm reference except the same stretch row, and the range change
keeps only 0.07 us of its row at ff, 125 C with wcs resistors. With a
2 MOhm reference, outside KOMID's conditions of use, the supply step
follows the reference's own change and misses supply_step_high. The
figures are in the KOMID Crossings Record, section 5, and the design
choices in the design notes, section 5.

## 5. Contents

The repository is organised as follows.

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a block, the placement map komid_map.tcl, komid_array.tcl, which types out komid_array.spice, and komid_sizes.tcl, which types out the filter and driver of each size (KOMID8's filters too) from the parameterised komid_filter.spice and komid_driver.spice; KOMID8's blocks (komid8_*), with its placement map komid8_map.tcl and the scripts that type out its array and master |
| rtl/ | KOMID8's decoder in SystemVerilog and its Icarus testbench |
| layout/ | the Magic scripts that draw each leaf and place the macro, their shared drawing procedures, and the plot script |
| model/ | the Verilog-A model of the DAC |
| benches/ | one ngspice deck a row of the specification, KOMID8's decks (komid8_*) with its Yosys and Icarus bench scripts and the leak paths of its logic's stack nodes, the compliance-voltage and start-up decks, the block benches of the array, switches, master, filters and drivers, the model bench, and the bench reference, transistor sink and load |
| tools/ | DNL, INL, full-scale, range-ratio, function and model-error extraction of both DACs (dnl_inl.tcl), the KOMID8 walk's comparison (komid8_walk.tcl), the yield draw and driver, and the datasheet plots |
| tests/ | tests of the extraction on synthetic staircases in tests/cases/, of the RTL bench scripts, of KOMID8's stack-node list against its decoder and delay netlists, of the yield statistics, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (whole DAC on the extracted macro, the macro's layout and abstract, each leaf, and KOMID8 on its schematic), the locked limits and the pending list |
| crossings/ | the crossings configuration, its driver, the master-margin deck, KOMID8's crossings configuration with its master-margin and walk decks, and the configuration and deck of the array's VDD drop with wire resistance |
| doc/ | the datasheet, the design review record, the design notes, the crossings record, the yield record and the plots |
