.. ------------------------------------------------------------------
.. datasheet.rst    KOMID 6-bit current-steering DAC datasheet
.. ------------------------------------------------------------------

================================================
KOMID 6-bit Current-Steering DAC, 63 uA / 252 uA
================================================

1. Description
==============

KOMID is a 6-bit binary-weighted current-steering DAC for IHP SG13G2
with sg13_hv MOS. It sources the excitation current of a resistive
sensor, from 0 to 63 uA in 1 uA steps (low range) or from 0 to 252 uA
in 4 uA steps (high range), into a grounded load. The LSB is 0.1 or 0.4
times a 10 uA reference current that the DAC sinks out of its IREF pin,
so the output follows the reference and the DAC itself has no trim.
The code and range inputs are static 3.3 V pins. KOMID holds no logic,
so it has no logic testbench and no place-and-route flow.

A self-biased wide-swing cascode master of 20 PMOS slices turns the
reference into the mirror gate voltage VBPM, and its self-bias resistor
R_b (47 kOhm of rppd) sets the cascode gate at the IREF pin. In the low
range a range switch adds 15 slices to the 5 fixed ones, so each master
slice, and each array slice that copies it, carries a quarter of its
high-range current. Each gate line reaches the array through an RC
filter, a PMOS in series with an rppd resistor into a cap_cmim capacitor
returned to VDD, which holds the gate-source voltage of the array
against code kickback and supply steps. In the high range a PMOS across
each filter shorts its series path, so that the gate lines follow a
range change quickly, and the low range keeps the whole filter.

The array holds 126 cascoded PMOS half-unit slices, two a unit, and
bit b takes 2^b units. It is drawn common-centroid inside a ring of
dummies.
Each bit's current is steered by a complementary PMOS pair to IOUT or to
the dump node, which is VSS, and each pair is driven by an inverter
pair from its code pin. The whole DAC is one drawn macro of
236.00 um by 158.46 um, and every figure of this datasheet comes from
its capacitance-only extraction.

The blocks are shown in the following diagram.

.. code-block:: none

    IREF  RANGE            VDD
      |     |
    +-+-----+----+ VBPM +---------------+ VBP  +-------------+ C0..C5 +-------------+
    | komid_bias |----->|komid_filter_bp|----->|             |------->|             |--> IOUT
    | 20 slices  | IREF +---------------+ VCP  | komid_array |        | komid_steer |
    | R_b 47 kOhm|----->|komid_filter_cp|----->| 126 slices  |        | 6 PMOS pairs|--> VSS
    +------------+      +---------------+      +-------------+        +------+------+
                                                                             | GP0..5, GN0..5
    D0..D5 -----------------------------------------------> komid_driver_1 x4, _2, _4

The blocks and their views are listed in the following table.

================  ====================================  ==================================
Block             Function                              Views
================  ====================================  ==================================
komid_bias        cascode master, range switch          schematic, layout, extracted
komid_filter_bp   VBP gate RC filter with bypass        schematic, layout, extracted
komid_filter_cp   VCP gate RC filter with bypass        schematic, layout, extracted
komid_array       63 cascoded unit sources              schematic, layout, extracted
komid_steer       six complementary steering pairs      schematic, layout, extracted
komid_driver_k    inverter driver of one pair, k 1,     schematic, layout, extracted
                  2 and 4 (bits 0 to 3, 4 and 5)
komid_top         whole DAC                             schematic, layout, extracted, LEF,
                                                        Verilog-A model
================  ====================================  ==================================

2. Pins
=======

The pins of komid_top are listed in the following table.

=========  =========  ==============================================================
Pin        Direction  Description
=========  =========  ==============================================================
VDD        supply     3.0 V to 3.6 V
VSS        supply     ground, also the dump node of the unused current
IREF       input      reference current, 10 uA drawn out of the pin by an external sink
RANGE      input      low for the 63 uA range, high for the 252 uA range
D0 to D5   input      code, D0 the LSB, 3.3 V CMOS levels, threshold near VDD / 2
IOUT       output     DAC current into the load, sourced from VDD
=========  =========  ==============================================================

Every pin is drawn on metal at the macro's edge, as listed in the
following table, in um from the macro's lower-left corner. The LEF
abstract, built by ``make layout`` into build/lef/komid_top.lef, gives
the same pins with their directions (IREF and IOUT as analog) and an
obstruction over the rest of the macro on every layer.

=========  ==========  ======  ===============================================
Pin        Metal       Edge    Position
=========  ==========  ======  ===============================================
VDD        TopMetal1   left    strap 2 um wide, x 0 to 2, the full height
VDD        TopMetal1   right   strap 2 um wide, x 234 to 236, the full height
VSS        Metal1      left    strap 1.2 um wide, x 0 to 1.2, y 1.5 to 122.96
VSS        Metal1      right   strap 1.2 um wide, x 234.8 to 236, y 1.5 to 122.96
IREF       Metal2      bottom  0.3 um wide at x 157.81
IOUT       Metal3      bottom  0.4 um wide at x 235.4
RANGE      Metal2      top     0.3 um wide at x 2.6
D0 to D5   Metal2      top     0.3 um wide at x 173.56 + 10.02 b for D(b)
=========  ==========  ======  ===============================================

The code and range pins drive MOS gates only and draw no static
current. They must be held at VSS or VDD, because a code pin near
VDD / 2 leaves both switches of its pair partly on.

3. Conditions of Use
====================

3.1 Supply and temperature
--------------------------

KOMID is specified from 3.0 V to 3.6 V and from -40 C to 125 C. It is
characterised at the three corners of the following table, with the
kit's resistor and capacitor corners set against the MOS corner.

==========  =====  ========  ============  =================
Corner      MOS    VDD (V)   Temp (C)      Resistor and cap
==========  =====  ========  ============  =================
tt          tt     3.3       27            typical
slow_cold   ss     3.0       -40           wcs
fast_hot    ff     3.6       125           bcs
==========  =====  ========  ============  =================

The crossings of these ranges (fast and hot at 3.0 V, each MOS corner
against the opposite resistor and capacitor corner) were run once on
the extracted macro with the function, linearity,
compliance, settle, supply-step, compliance-voltage and start-up
benches, and every one of those rows was met there (KOMID Crossings
Record, section 2). The compliance voltage is largest at ss with bcs
passives, 125 C and 3.0 V, where it reads 0.553 V.

3.2 Reference
-------------

The reference must sink 10 uA from the IREF pin, with an output
resistance of at least 20 MOhm and at most 50 fF of capacitance at the
pin, because every characterisation run uses that sink. The pin sits
below VDD by the drop of the following table, taken at 10 uA from the
array's block bench that the model bench runs without mismatch
(``signoff sim signoff/komid.toml model --corner CORNER``, run by
``make yield`` at commit 329968a). The sink must stay in saturation
down to the lowest pin voltage, 1.376 V at slow_cold in the high
range, and must never pull the pin below VSS, because the pin is the
n-well of a PMOS in the cascode gate filter. A transistor sink cannot
do so, and with the cascoded NMOS sink of the power-up
characterisation (section 6.4) the pin stays above VSS at every
corner.

==========  ==========  ===============  ===============
Corner      VDD (V)     Drop, low (V)    Drop, high (V)
==========  ==========  ===============  ===============
tt          3.3         1.297            1.502
slow_cold   3.0         1.444            1.624
fast_hot    3.6         1.110            1.355
==========  ==========  ===============  ===============

At fast_hot with VDD at 3.0 V the pin sits at 1.647 V in the high
range, and at ss with bcs passives at 3.0 V and 125 C at 1.531 V
(KOMID Crossings Record, section 2.6). With a 2 MOhm sink the supply
step reads 0.854 LSB at slow_cold on the extracted macro, against
0.297 LSB with 20 MOhm (KOMID Crossings Record, section 3.2). Nearly
all of it is the sink's own change of current as the pin follows VDD,
which the DAC copies, so a weaker sink uses most of that row's
margin and misses the 0.5 LSB project row.

3.3 Output
----------

The output may range from 0 V to VDD - 0.65 V. The specification's
compliance range is 0 V to 1.5 V at 3.0 V and -40 C, and the
full-scale current holds within 0.5 LSB up to VDD - 0.48 V at every
corner (compliance voltage, section 4). Over 0 V to 1.5 V the output
resistance at full scale is at least 150 MOhm in the high range, which
moves the full-scale current by less than 0.0025 LSB. The
characterisation load is 5 kOhm of rppd with 2 pF of cap_cmim to VSS,
which holds the full-scale output of both ranges at 0.32 V and
1.27 V.

4. Electrical Characteristics
=============================

The figures are taken at tt, slow_cold and fast_hot with the bench
reference of section 3.2 and the load of section 3.3. The linearity
figures come from 30 mismatch samples with fixed seeds at each corner,
and every other figure from one run a corner without mismatch. Min and
max are the least and greatest over those runs. Typ is the tt run
without mismatch, which for the DNL, INL, full-scale error and ratio
comes from ``make transfer``. The DNL and INL are the largest
magnitudes over the codes, against the endpoint line, and the LSB is
0.1 or 0.4 times the current measured out of the IREF pin. The supply
step is also held to 0.5 LSB by a project row, so that a weaker
reference still meets the specification's 1 LSB. The figures are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 10 7 9

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Resolution
     -
     -
     - 6
     -
     -
     - bit
     -
   * - Full-scale current, low range
     - code 63, no mismatch
     - 63.49
     - 63.63
     - 63.79
     - 
     - uA
     - E (M)
   * - Full-scale current, high range
     - code 63, no mismatch
     - 253.73
     - 254.27
     - 254.86
     - 
     - uA
     - E (M)
   * - DNL, low range
     - 30 samples a corner
     - 0.020
     - 0.0001
     - 0.171
     - 0.5
     - LSB
     - E (M)
   * - DNL, high range
     - 30 samples a corner
     - 0.014
     - 0.0005
     - 0.092
     - 0.5
     - LSB
     - E (M)
   * - INL, low range
     - 30 samples a corner
     - 0.015
     - 0.0002
     - 0.086
     - 0.75
     - LSB
     - E (M)
   * - INL, high range
     - 30 samples a corner
     - 0.010
     - 0.0010
     - 0.046
     - 0.75
     - LSB
     - E (M)
   * - Full-scale error, low range
     - against 6.3 x IREF, 30 samples a corner
     - -0.72
     - 0.004
     - 0.52
     - -3 to 3
     - %
     - E (M)
   * - Full-scale error, high range
     - against 25.2 x IREF, 30 samples a corner
     - -0.68
     - 0.003
     - 0.27
     - -3 to 3
     - %
     - E (M)
   * - Range ratio
     - high over low full scale, 30 samples a corner
     - 3.974
     - 3.996
     - 4.016
     - 3.92 to 4.08
     - 
     - E (M)
   * - Static error, every code
     - both ranges, off the endpoint line, walked from power-up
     - 0.0017
     - 0.0029
     - 0.0068
     - 0.5
     - LSB
     - E (M)
   * - Full-scale change over compliance
     - high range, IOUT 0 V to 1.5 V, VDD 3.0 V, -40 C
     - 0.0004
     - 0.0005
     - 0.0007
     - 0.5
     - LSB
     - E (M)
   * - Output compliance voltage
     - high range, code 63, VDD less the highest output within 0.5 LSB of its value at 0 V
     - 0.383
     - 0.414
     - 0.483
     - 0.65
     - V
     - E (M)
   * - Output resistance, high range
     - code 63, chord from 0 V to 1.5 V
     - 390
     - 782
     - 985
     - at least 150
     - MOhm
     - E (M)
   * - Settling time, code 31 to 32
     - high range, to 0.5 LSB, into the load
     - 10.7
     - 11.5
     - 13.0
     - 100
     - ns
     - E (M)
   * - Supply-step peak
     - low range, code 63, VDD 3.0 V to 3.3 V in 100 ns
     - 0.297
     - 0.309
     - 0.311
     - 1 (0.5 project)
     - LSB
     - E (M)
   * - Supply current
     - high range, code 63, VDD 3.3 V, 27 C
     - 264.2
     - 264.4
     - 264.5
     - 600
     - uA
     - E (M)
   * - Range-change settling time
     - code 63, either edge, to 0.5 LSB
     - 1.79
     - 1.79
     - 1.91
     - 2 (stretch)
     - us
     - E (M)
   * - Start-up time
     - code 63, either range, VDD from 0 V in 10 us, from VDD at 3.0 V
     - 0
     - 0
     - 0
     - 20
     - us
     - E (M)
   * - Lowest IREF pin and VBPM at power-up
     - both ranges, transistor sink
     - 0.00003
     - 0.00003
     - 0.00004
     - at least -0.3
     - V
     - E (M)
   * - Model agreement
     - every code of both ranges, no mismatch
     - 0.0012
     - 0.0012
     - 0.0017
     - 0.1
     - LSB
     - M (M)

The source column gives E where the whole macro was simulated from its
capacitance-only extraction, and M for the Verilog-A model. The letter
in parentheses names the run of the following table. The extraction
holds no well capacitance, so the junctions of the filters' two IN
wells on VBPM and on the IREF pin are left out. With an estimate of
them the supply-step peak reads 0.354 LSB to 0.369 LSB (KOMID Design
Notes, section 3.7.4).

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command
   * - M
     - ``signoff sim signoff/komid.toml linearity function compliance
       headroom settle supply_step startup supply range_step model
       --corner tt,slow_cold,fast_hot -j 5 --out build/char`` at commit
       51d9e71 on 2026-12-25 (12 min 10 s on five cores), and, for typ
       of the linearity rows, ``make transfer`` within ``make
       datasheet`` at commit 329968a

The full-scale current follows the reference. The bench's 20 MOhm
sink draws 10.07 uA to 10.13 uA out of the IREF pin over the corners,
and the full-scale error against that current stays below 0.02 % at
every corner without mismatch. The supply current is the full-scale
output and the 10 uA through the master, so it is set by the reference
and changes little with the process.

5. Transfer and Linearity
=========================

The transfer of both ranges at tt is shown below with the ideal line
of the measured reference (``make transfer``). The 64-code table is
printed by the same target.

.. image:: datasheet_transfer.png

The DNL and INL of each code are shown below for the sample with the
largest DNL of the 30 at slow_cold, the corner of the largest DNL of
run M.

.. image:: datasheet_dnl_inl.png

The high-range full-scale output against the output voltage at 3.0 V
and -40 C is shown below for each MOS corner. It falls by less than
3 nA (0.0007 LSB) up to 1.5 V.

.. image:: datasheet_compliance.png

The same current up to the supply at each corner's own VDD and
temperature is shown below, with its change in LSB against the distance
from VDD. It leaves the 0.5 LSB band 0.38 V to 0.48 V below VDD, inside
the 0.65 V of the compliance-voltage row.

.. image:: datasheet_headroom.png

6. Dynamic Behaviour
====================

The plots of this section come from ``make datasheet`` at commit
329968a, on the whole extracted macro, and each gives its command below
it.

6.1 Code step
-------------

The high-range step from code 31 to 32 into the load is shown below at
the three corners. The major carry switches every bit. The output
dips by up to 0.3 LSB at the code edge and then settles to 0.5 LSB
within 13.0 ns.

.. image:: datasheet_settle.png

6.2 Supply step
---------------

The low-range full-scale output during a VDD step from 3.0 V to 3.3 V
and back, with 100 ns edges, is shown below at the three corners. The
current out of the IREF pin rises with the charge of the pin's
capacitance during the edge, the master's gate-source voltage rises
with it, and the VBP filter passes part of that to the array, so the
output peaks about 50 ns after the edge at 0.30 to 0.31 LSB, under a
third of the 1 LSB limit at every corner. During the 3.3 V plateau the output
rests 0.09 LSB high, because the IREF pin follows VDD and the bench
sink's 20 MOhm passes about 15 nA more, which the DAC copies. The
excess over that level halves in about 0.43 us.

.. image:: datasheet_supply_step.png

6.3 Range change
----------------

The output at code 63 while RANGE rises and falls is shown below. A
range change settles to 0.5 LSB within 1.91 us at tt, slow_cold and
fast_hot, inside the 2 us stretch row. At ss, 125 C and 3.0 V with wcs
passives it takes longer than 2 us. Low to high is the slower
direction at fast_hot, where the master node VBPM carries the gate
lines through the master's own 1/gm, and high to low at slow_cold,
where the whole VBP filter is in the path.

.. image:: datasheet_range_step.png

6.4 Power-up
------------

The output at code 63 while VDD ramps from 0 V to the corner's supply
in 10 us is shown below for both ranges, with a cascoded NMOS sink of
10 uA at IREF whose own current comes up with VDD. The output is within
0.5 LSB of its final current before VDD reaches 3.0 V, at 2.2 V to
2.6 V over the corners, so the start-up time from VDD at 3.0 V is zero
in both ranges. While VDD still rises at 0.3 V/us the output reads up
to 0.16 LSB high, and that excess falls below 0.02 LSB within 0.83 us
after the ramp ends. The IREF pin dips while the master cannot yet carry the
sink's current, and never goes below VSS.

.. image:: datasheet_startup.png

7. Model
========

model/komid.va is a static Verilog-A model of komid_top with the same
pins. Each bit's current is its weight times the unit current of the
selected range, which follows the measured IREF, times one plus the
bit's unit error, less what the output resistance takes at the output
voltage. The IREF pin is a voltage below VDD behind an input
resistance. The model bench takes the unit current, output resistance
and pin of each range from the array's block bench and then compares
the model with the transistor DAC at every code of both ranges, with
mismatch off, on the same load. The array's block bench takes each of
them from operating points, and the output resistances as the chord
from 0 V to 1.5 V at code 63 (KOMID Design Notes, section 2.11). Its
figures are given in the following table (``signoff sim
signoff/komid.toml model --corner CORNER``, commit 329968a, run by
``make yield``). The agreement is the worst code of both ranges in its
range's LSB.

=================================  ===========  ==========  ==========  ==========
Figure                             Limit        tt          slow_cold   fast_hot
=================================  ===========  ==========  ==========  ==========
Model agreement (LSB)              at most 0.1  0.0012      0.0017      0.0012
Output resistance, high (MOhm)     at least     782         985         390
                                   150
Output resistance, low (MOhm)      none         3798        4781        2193
IREF pin resistance, high (kOhm)   none         65.45       67.43       65.16
=================================  ===========  ==========  ==========  ==========

The output resistance is not linear over the compliance range. In the
high range at tt it is about 2400 MOhm from 0 V to 1.0 V and 330 MOhm
from 1.0 V to 1.5 V. The model takes the one chord, so it meets the
transistors at 0 V and 1.5 V, and its agreement row is taken on the
bench load, where full scale sits at 0.32 V and 1.27 V. The model
compiles with ``make model`` into build/model/komid.osdi for ngspice.

8. Yield
========

The mismatch yield was estimated on the model from 500 drawn sets of
unit errors at each corner, with the unit sigma taken from the 30
samples of the array's block bench (KOMID Mismatch Yield, section 1).
Its result is given in the following table, from one run of ``make
yield`` at commit 329968a (21 min 17 s on two cores). The unit sigma
comes from the array's own configuration, whose bench is unchanged, and
the model's other parameters from the whole extracted macro, so the
table equals that of the earlier run at commit 1c4f0d0. The interval is
the exact two-sided 95 %
interval of the share, and the worst DNL of the 500 sets is given for
each range.

==========  ==========  ==========  ==========  ==================  ==========  ==========
Corner      Unit sigma  Unit sigma  Sets met    95 % interval       Worst DNL   Worst DNL
            low (%)     high (%)                                    low (LSB)   high (LSB)
==========  ==========  ==========  ==========  ==================  ==========  ==========
tt          0.756       0.422       500 of 500  99.26 % to 100 %    0.203       0.115
slow_cold   0.868       0.475       500 of 500  99.26 % to 100 %    0.233       0.129
fast_hot    0.626       0.357       500 of 500  99.26 % to 100 %    0.168       0.097
==========  ==========  ==========  ==========  ==================  ==========  ==========

The yield is therefore above 99.26 % at each corner with 95 %
confidence. The draw leaves out the uncertainty of the sigmas from 30
samples, about 6 %, and any spread beyond a normal distribution.

9. Layout
=========

KOMID is one drawn macro, placed and joined in Magic by a script from
eight leaf cells, each drawn from the kit's generators. Every leaf and
the macro pass the sign-off's DRC with zero errors and its LVS, and
the macro's LEF abstract passes the sign-off's lef check. That DRC runs
the kit's main KLayout deck, which holds the latch-up rule LU.b and the
wide-metal spacing rules. The outline and the area are given in the
following table, with each leaf's own size.

================  =====================  ============
Block             Size (um)              Area (um2)
================  =====================  ============
komid_top         236.00 x 158.46        37,397
komid_array       230.28 x 64.78         14,918
komid_filter_bp   52.76 x 53.96          2,847
komid_filter_cp   46.76 x 47.96          2,243
komid_bias        99.00 x 29.80          2,950
komid_steer       27.28 x 10.80          295
komid_driver_k    9.02 x 11.40           103 each
================  =====================  ============

The macro is shown below. The array sits in the middle. Below it are
the VBP filter, the master and the VCP filter, whose outputs rise
straight up on metal 4 over VDD into the array's gate buses, so VBP
holds 3.0 fF to VSS in all. Above it are the switches, upside down
beside the array's bit buses, and the six drivers with the code pins
on the top edge. VDD runs on top metal 1 down both sides and VSS on
metal 1 beside it (KOMID Design Notes, section 3.7).

.. image:: komid_top_layout.png

The leaves are shown below, the array, the switches, the master, the
VBP filter (under its capacitor's plate) and the driver of bit 5.

.. image:: komid_array_layout.png

.. image:: komid_steer_layout.png

.. image:: komid_bias_layout.png

.. image:: komid_filter_layout.png

.. image:: komid_driver_layout.png

10. Not Built or Not Met
========================

The following items are not built, not met or not run, or are met with
a thin margin. The first is listed in signoff/pending, which CI
prints.

- The linearity figures come from a transient walk that holds each code
  for 300 ns, not from a DC code sweep, after three recorded attempts
  at a DC sweep (KOMID Design Notes, sections 2.1, 2.7 and 2.8).
- A planted fault that runs the top level's VBP route over a VSS strip
  is not planted, because that route is a 9.5 um riser and such a strip
  moves the supply step by 0.004 LSB, far from any row (KOMID Design
  Notes, section 3.8).
- The extraction holds no well capacitance, so the junctions of the
  filters' IN wells on VBPM and IREF are in no figure. Estimated with
  the kit's nearest diode model they take the supply step from 0.297
  to 0.311 LSB to 0.354 to 0.369 LSB (KOMID Design Notes, section
  3.7.4).
- Of the drawn macro's capacitance budget, VBP holds 3.0 fF to VSS
  against 5 fF, but the bit nets hold 78 fF to VDD-following wiring
  against 50 fF, mostly inside the array (KOMID Design Notes,
  sections 1.4 and 3.7.3). The supply step meets its 0.5 LSB project
  row all the same.
- The area of 37,397 um2 keeps 6.5 % to the project's budget of
  40,000 um2, and the range change at fast_hot (1.91 us) keeps 4.3 % to
  its 2 us stretch row. The range change misses that row at ss, 125 C
  and 3.0 V with wcs passives.
- The high-range source devices of the master keep 0.108 V of drain
  margin at ss, 125 C with bcs resistors against a 0.1 V target, and
  the least of 30 mismatch samples 0.095 V, and the switched cascodes
  of the low range keep 0.019 V at ff, 125 C with wcs resistors (least
  of 30 samples 0.009 V) (KOMID Crossings Record, section 2.6).
- The start-up rows read 0 us at every corner, because the output
  settles before VDD reaches 3.0 V, so with a 10 us ramp they guard
  only against a start-up that fails or hangs.
- The supply step was run in the low range only, as the specification
  sets it. In the high range the filters are bypassed, and the supply
  step was not run there.
- The noise of the output was not simulated.
