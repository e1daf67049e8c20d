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
pair from its code pin.

The blocks are shown in the following diagram.

.. code-block:: none

    IREF  RANGE            VDD
      |     |
    +-+-----+----+ VBPM +-------------+ VBP  +-------------+ C0..C5 +-------------+
    | komid_bias |----->| komid_filter|----->|             |------->|             |--> IOUT
    | 20 slices  | IREF +-------------+ VCP  | komid_array |        | komid_steer |
    | R_b 47 kOhm|----->| komid_filter|----->| 126 slices  |        | 6 PMOS pairs|--> VSS
    +------------+      +-------------+      +-------------+        +------+------+
                                                                           | GP0..5, GN0..5
    D0..D5 ---------------------------------------------------> komid_driver x6

The blocks and their views are listed in the following table.

==============  ====================================  ==========================
Block           Function                              Views
==============  ====================================  ==========================
komid_bias      cascode master, range switch          schematic
komid_filter    gate RC filter with bypass (x2)       schematic
komid_array     63 cascoded unit sources              schematic, layout, extracted
komid_steer     six complementary steering pairs      schematic, layout, extracted
komid_driver    inverter driver of one pair (x6)      schematic
komid_top       whole DAC                             schematic, Verilog-A model
==============  ====================================  ==========================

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
the schematic array with the function, linearity, compliance, settle
and supply-step benches, and every one of those rows was met there
(KOMID Crossings Record, section 2).

3.2 Reference
-------------

The reference must sink 10 uA from the IREF pin, with an output
resistance of at least 20 MOhm and at most 50 fF of capacitance at the
pin, because every characterisation run uses that sink. The pin sits
below VDD by the drop of the following table, taken at 10 uA from the
array's block bench that the model bench runs without mismatch
(``signoff sim signoff/komid.toml model --corner CORNER``, run by
``make yield`` at commit 3fb802f). The sink must stay in saturation
down to the lowest pin voltage, 1.376 V at slow_cold in the high
range.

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
step read 0.854 LSB at slow_cold on the schematic array, against
0.568 LSB with 20 MOhm, so a weaker sink uses most of that row's
margin. It has not been run on the extracted array.

3.3 Output
----------

The output must stay from 0 V to 1.5 V, the compliance range of the
full-scale current. The characterisation load is 5 kOhm of rppd with
2 pF of cap_cmim to VSS, which holds the full-scale output of both
ranges at 0.32 V and 1.27 V.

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
0.1 or 0.4 times the current measured out of the IREF pin. The figures
are given in the following table.

Run A walked the codes with ngspice's default time step. Since commit
eeba282 the walk puts 10 fF from every node to ground and takes a
looser step (KOMID Design Notes, section 2.10). All 90 samples were run
again with it (``signoff sim signoff/komid.toml linearity --corner C
-j 8`` at each corner). No code moved by more than 0.0008 LSB, and the
table keeps the figures of run A. In that rerun the worst high-range
DNL reads 0.087 LSB, against the 0.088 LSB of the table.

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
     - E (B)
   * - Full-scale current, high range
     - code 63, no mismatch
     - 253.73
     - 254.27
     - 254.86
     -
     - uA
     - E (B)
   * - DNL, low range
     - 30 samples a corner
     - 0.014
     - 0.0003
     - 0.152
     - 0.5
     - LSB
     - E (A)
   * - DNL, high range
     - 30 samples a corner
     - 0.009
     - 0.0010
     - 0.088
     - 0.5
     - LSB
     - E (A)
   * - INL, low range
     - 30 samples a corner
     - 0.011
     - 0.0003
     - 0.087
     - 0.75
     - LSB
     - E (A)
   * - INL, high range
     - 30 samples a corner
     - 0.008
     - 0.0014
     - 0.051
     - 0.75
     - LSB
     - E (A)
   * - Full-scale error, low range
     - against 6.3 x IREF, 30 samples a corner
     - -0.39
     - 0.004
     - 0.46
     - -3 to 3
     - %
     - E (A)
   * - Full-scale error, high range
     - against 25.2 x IREF, 30 samples a corner
     - -0.57
     - 0.002
     - 0.56
     - -3 to 3
     - %
     - E (A)
   * - Range ratio
     - high over low full scale, 30 samples a corner
     - 3.968
     - 3.996
     - 4.013
     - 3.92 to 4.08
     -
     - E (A)
   * - Static error, every code
     - both ranges, off the endpoint line, walked from power-up
     - 0.0019
     - 0.0030
     - 0.0074
     - 0.5
     - LSB
     - E (B)
   * - Full-scale change over compliance
     - high range, IOUT 0 V to 1.5 V, VDD 3.0 V, -40 C
     - 0.0004
     - 0.0005
     - 0.0007
     - 0.5
     - LSB
     - E (C)
   * - Settling time, code 31 to 32
     - high range, to 0.5 LSB, into the load
     - 10.7
     - 11.4
     - 13.0
     - 100
     - ns
     - E (C)
   * - Supply-step peak
     - low range, code 63, VDD 3.0 V to 3.3 V in 100 ns
     - 0.73
     - 0.78
     - 0.80
     - 1
     - LSB
     - E (C)
   * - Supply current
     - high range, code 63, VDD 3.3 V, 27 C
     - 264.2
     - 264.4
     - 264.5
     - 600
     - uA
     - E (B)
   * - Range-change settling time
     - code 63, either edge, to 0.5 LSB
     - 1.74
     - 1.82
     - 2.03
     - 2 (stretch, missed)
     - us
     - E (C)
   * - Model agreement
     - every code of both ranges, no mismatch
     - 0.010
     - 0.014
     - 0.019
     - 0.1
     - LSB
     - M (D)
   * - Output resistance, high range
     - code 63, array block
     - 11.9
     - 14.9
     - 17.5
     - at least 0.75
     - MOhm
     - E (D)

The source column gives E where the array and the switches were
simulated from their capacitance-only extraction and the bias master,
the filters and the drivers from their schematics with estimated wire
loads, and M for the Verilog-A model. The letter in parentheses names
the run of the following table. Every run was made at commit 3fb802f
on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command
   * - A
     - ``signoff sim signoff/komid.toml linearity --corner tt,fast_hot
       -j 6 --out build/datasheet/linearity``, the slow_cold run of
       ``make datasheet`` (``signoff sim signoff/komid.toml linearity
       --corner slow_cold --samples 30``) and, for typ, ``make
       transfer``
   * - B
     - ``signoff sim signoff/komid.toml function supply --corner
       tt,slow_cold,fast_hot -j 2 --out build/datasheet/function``
   * - C
     - ``make datasheet`` (settle, supply_step, compliance and
       range_step at the three corners)
   * - D
     - ``signoff sim signoff/komid.toml model --corner CORNER``, run by
       ``make yield``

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
run A.

.. image:: datasheet_dnl_inl.png

The high-range full-scale output against the output voltage at 3.0 V
and -40 C is shown below for each MOS corner. It falls by less than
3 nA (0.0007 LSB) up to 1.5 V.

.. image:: datasheet_compliance.png

6. Dynamic Behaviour
====================

6.1 Code step
-------------

The high-range step from code 31 to 32 into the load is shown below at
the three corners. The major carry switches every bit. The output
dips by up to 0.3 LSB at the code edge and then settles to 0.5 LSB
within 13 ns.

.. image:: datasheet_settle.png

6.2 Supply step
---------------

The low-range full-scale output during a VDD step from 3.0 V to 3.3 V
and back, with 100 ns edges, is shown below at the three corners. The
gate filters hold the gate-source voltage of the array, and what moves
the output is the charge through the capacitance from the bit nets and
IOUT to nodes that follow VDD. The peak stays within 1 LSB at every
corner. During the 3.3 V plateau the output rests 0.09 LSB high,
because the IREF pin follows VDD and the bench sink's 20 MOhm passes
about 15 nA more, which the DAC copies.

.. image:: datasheet_supply_step.png

6.3 Range change
----------------

The output at code 63 while RANGE rises and falls is shown below. A
range change settles to 0.5 LSB within 2 us at tt and slow_cold but not at
fast_hot, where the master node VBPM carries about 16 pF of gate
lines through the master's own 1/gm. This row is a stretch goal of the
specification and gates nothing. About 2.1 us must be allowed after a
range change before the output is used. With the VBP filter capacitor
cut from 58 um to 52 um square, the change settles within 1.92 us at
every corner, and the supply step rises from 0.80 LSB to 0.85 LSB at
slow_cold (KOMID Design Notes, section 1.10).

.. image:: datasheet_range_step.png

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
mismatch off, on the same load. Its figures are given in the following
table (``signoff sim signoff/komid.toml model --corner CORNER``,
commit 3fb802f, run by ``make yield``). The agreement is the worst code
of both ranges in its range's LSB, and the output resistances are those of
the array's block bench at full scale.

=================================  ===========  ==========  ==========  ==========
Figure                             Limit        tt          slow_cold   fast_hot
=================================  ===========  ==========  ==========  ==========
Model agreement (LSB)              at most 0.1  0.0137      0.0101      0.0193
Output resistance, high (MOhm)     at least     14.90       17.46       11.90
                                   0.75
Output resistance, low (MOhm)      none         40.10       50.22       29.89
IREF pin resistance, high (kOhm)   none         65.44       67.43       65.16
=================================  ===========  ==========  ==========  ==========

The model's agreement is limited by the low range's output resistance,
which the bench takes over 0 V to 1.5 V while the low range's full
scale sits at 0.32 V on the load. The model compiles with
``make model`` into build/model/komid.osdi for ngspice.

8. Yield
========

The mismatch yield was estimated on the model from 500 drawn sets of
unit errors at each corner, with the unit sigma taken from the 30
samples of the array's block bench (KOMID Mismatch Yield, section 1).
Its result is given in the following table, from one run of ``make
yield`` at commit 3fb802f. The interval is the exact two-sided 95 %
interval of the share, and the worst DNL of the 500 sets is given for
each range.

==========  ==========  ==========  ==========  ==================  ==========  ==========
Corner      Unit sigma  Unit sigma  Sets met    95 % interval       Worst DNL   Worst DNL
            low (%)     high (%)                                    low (LSB)   high (LSB)
==========  ==========  ==========  ==========  ==================  ==========  ==========
tt          0.756       0.422       500 of 500  99.26 % to 100 %    0.203       0.115
slow_cold   0.868       0.475       500 of 500  99.26 % to 100 %    0.233       0.129
fast_hot    0.626       0.358       500 of 500  99.26 % to 100 %    0.168       0.097
==========  ==========  ==========  ==========  ==================  ==========  ==========

The yield is therefore above 99.26 % at each corner with 95 %
confidence. The draw leaves out the uncertainty of the sigmas from 30
samples, about 6 %, and any spread beyond a normal distribution.

9. Layout
=========

The unit array and the switches are drawn in Magic from the kit's
sg13_hv_pmos generator. Both pass the sign-off's DRC with zero errors
and its LVS, and the project's own script measures the latch-up rule
LU.b and the wide-metal spacing rules on both. Their sizes are given in
the following table.

============  =====================  ============
Block         Size (um)              Area (um2)
============  =====================  ============
komid_array   230.28 x 64.78         14,918
komid_steer   27.28 x 10.80          294.62
============  =====================  ============

The array below holds an 8 by 16 core of slices inside a ring of
dummies, with each cascode beside its source device. The bit tracks run
on metal 4 over a VSS shield, and VBP and VCP are kept from them by VDD
lines.

.. image:: komid_array_layout.png

The switches below sit in one row of six pairs, with the IOUT and dump
tracks on metal 3 along the row.

.. image:: komid_steer_layout.png

The bias master, the filters and the drivers are not drawn. The two
filter capacitors alone hold 4,964 um2 of cap_cmim (58 um and 40 um
square), so the whole DAC will take more than 20,000 um2 once they
are placed.

10. Not Built or Not Met
========================

The following items are not built, not met or not run, or are met with
a thin margin. The first three are listed in signoff/pending, which CI
prints.

- The range change misses its 2 us stretch row at fast_hot (section
  6.3) after four recorded attempts (KOMID Design Notes, sections
  1.2, 1.6, 1.7 and 1.10).
- The linearity figures come from a transient walk that holds each code
  for 300 ns, not from a DC code sweep, after three recorded attempts
  at a DC sweep (KOMID Design Notes, sections 2.1, 2.7 and 2.8).
- A tie-off of the cascode gate line is caught by neither the
  compliance row nor the model's output-resistance row, the two rows
  it was run on (KOMID Design Notes, sections 1.5 and 4.2). The planted fault of the
  output-resistance row ties off the mirror gate line instead.
- The bias master, the filters and the drivers are simulated from
  their schematics with estimated wire loads, not drawn.
- The on-switch drop of the switches is 0.287 V at fast_hot against
  the 0.3 V of their block row, which leaves 13 mV.
- The weakest master cascode keeps 11 mV of drain margin at ff, 125 C
  with wcs resistors (KOMID Crossings Record, section 2.6).
- The supply step was run in the low range only, as the specification
  sets it. In the high range the filters are bypassed, and the supply
  step was not run there.
- The noise of the output was not simulated.
