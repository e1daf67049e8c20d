.. ------------------------------------------------------------------
.. design_review.rst    findings of the architecture review
.. ------------------------------------------------------------------

==========================
KOMID Design Review Record
==========================

1. Findings
===========

The plan was reviewed against the specification before design work by
reviewers who had no part in it. They worked concrete cases through it
from the kit's model files, with no simulation. Each finding is listed with
the fix adopted in the first cut and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply step, low range, code 63, VDD 3.0 V to 3.3 V in 100 ns:
       the plan's 100 fF on the bit nets was 200 to 300 fF, and three
       paths were missing, so the sum reached 1.05 to 1.35 LSB.
     - serious
     - Five-path budget with 0.15 LSB reserve. Cascodes near minimum
       (1 um by 0.5 um), switches sized for 0.3 V of drop, bit tracks
       over a VSS shield in the wire-load estimate, R_b over a VDD
       n-well, 2.4 pF on the VCP line.
     - Row supply_step at every corner (bench ``supply_step``). The
       extracted array's path 3 is not budgeted yet because the array
       is not drawn.
   * - R2
     - ss, -40 C, 3.0 V, high range: the VCP filter's series PMOS with
       its n-well at VDD is cut off, and the line stalls after power-up.
     - serious
     - Each filter's series PMOS sits in its own n-well tied to IN.
     - Rows function and function_tt (bench ``function``), which ramp
       VDD from zero with no operating point at every corner.
   * - R3
     - Range change: the time constant left out the array gates, the
       series PMOS and the master's 1/gm, so a range change takes
       3 to 7 us.
     - moderate
     - Time constant counted with every term. The function bench walks
       upward and holds RANGE 10 us after it changes. The RANGE-driven
       bypass of part of R_f is not built.
     - Rows range_settle (stretch) and function.
   * - R4
     - slow_cold, 3.0 V, high range: the IREF pin sits near 1.14 V, where
       a cascoded NMOS sink falls to 1 to 2 MOhm.
     - moderate
     - The pin's voltage at each corner and a reference of at least
       20 MOhm and at most 50 fF are stated as conditions of use (KOMID
       Datasheet, section 3.2). The plan gave 10 MOhm, and 20 MOhm is
       the sink of every characterisation run.
     - A supply-step run with a 2 MOhm reference among the crossings
       (KOMID Crossings Record), 0.854 LSB at slow_cold.
   * - R5
     - ff, 125 C, wcs resistors: IREF x R_b of 0.73 V puts the master
       cascode in triode.
     - moderate
     - R_b of 47 kOhm (0.5 um by 91 um of rppd), centred in the window
       of the master's drain margins (design note 1.8).
     - Rows at fast_hot, and the crossing ff, 125 C with wcs resistors
       (KOMID Crossings Record), where every master slice now keeps a
       positive drain margin in both ranges.
   * - R6
     - Settle, code 31 to 32: GP and GN from adjacent stages of one
       chain open both switches for 0.1 to 0.3 ns.
     - moderate
     - GP and GN at equal depth (a held-on pass gate against an
       inverter), last inverters pulling down harder than up.
     - Row settle (bench ``settle``), which also prints the 32 to 31
       figure ``t_settle_down_ns``.
   * - R7
     - Function row blind to the range switch and to gain: the endpoint
       INL of each range reads 0 for a RANGE pin that never switches or
       a full scale off by a factor of 2.
     - serious
     - worst_error_lsb is the worst settled code off code x IREF / 10
       (low) or code x 0.4 IREF (high), with IREF measured out of the
       pin.
     - ``make test``: cases for a high range equal to the low range
       (47.25 LSB), a full scale 2 % high (1.26 LSB) and one worst code
       in either range. Rows function and function_tt.
   * - R8
     - Supply step, slow_cold, code 63, low range: the IREF pin follows
       VDD and the reference's 50 fF draws 147 nA through the master
       during the edge.
     - moderate
     - Path recorded with its figures (design notes, section 1.3). Path 3
       budgeted again from the extracted array (section 1.4).
     - Row supply_step on the extracted array at every corner, 0.79 LSB
       at worst.
   * - R9
     - Range change: the slow pole is the master node VBPM, not the
       filter.
     - minor (stretch row)
     - High-range bypass of the filters' series path kept, idle-gate
       parking tried and reverted (design notes, sections 1.6 and 1.7).
     - Stretch row range_settle, 2.04 us at fast_hot on the extracted
       array, listed in signoff/pending.
   * - R10
     - Linearity from a transient walk, not a DC sweep, with the sweep
       last timed before the pivot floor.
     - minor
     - Sweep timed again. It costs more than twice the walk, so the walk
       is kept (design notes, section 2.7).
     - Listed in signoff/pending as linearity_dc.
   * - R11
     - This record said that the plan's cases were worked by hand.
     - minor
     - Reworded to what was done: concrete cases from the kit's model
       files, with no simulation.
     - This record, section 1.

2. Options not adopted
======================

A capacitor of about 50 fF from VDD to the IREF node does not reduce
path 1, because the node follows VDD and the capacitor carries no
current. Only several picofarads help, at the cost of range settling,
so it is left out.

3. Review of the changed plan
=============================

The high-range filter bypass and the array's VSS port and shields were
reviewed after they were built, against the specification and a short
description of the change, by a reviewer who had no part in them. The
reviewer worked concrete cases from the kit's model files, with no
simulation. The two findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Low range: if RANGEB were taken after two inverters it would equal
       RANGE, and both bypasses would short the filters in the range
       where the supply step is judged.
     - none in the circuit
     - The description was ambiguous. RANGEB is taken after the first
       inverter of the bias block's RANGE buffer, so the bypass conducts
       only while RANGE is high.
     - Row supply_step (low range) at 0.79 LSB at worst on the extracted
       array, unchanged by the bypass to within 0.001 LSB.
   * - R13
     - Range change high to low: the bypass turns off on the same edge,
       so the gate lines move through the whole filter, and its channel
       charge kicks VBP by about 1 mV.
     - minor (stretch row)
     - None. The range-step bench judges both directions, and high to
       low settles in 1.68 us at tt, 1.75 us at slow_cold and 1.73 us
       at fast_hot on the extracted array, inside 2 us.
     - Stretch row range_settle, in the CI run of commit ee19bf8.

4. Review of the drawn core
===========================

The drawn array and switches were reviewed once their extractions were
in every bench. The review read the netlists, the benches, the model
and the waveforms of the supply-step, compliance and array runs at
slow_cold and fast_hot, and reran decks with more nodes saved and with
single capacitances removed. Its five findings are listed below with
the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Supply step at slow_cold on the extracted blocks: 0.80 LSB
       against 0.56 on the schematic, because 18 fF from VBP to VSS
       cost 0.012 LSB a femtofarad and the bit nets held 108 fF to VDD
       wiring. The thinnest binding row had 1.25 times margin.
     - serious (margin)
     - VBP drawn between VDD lines over a VDD plate, bit tracks between
       VSS guards, a VDD line between VCP and the guards (KOMID Design
       Notes, section 1.4); filters' series PMOS 1u/0.5u (section
       1.11). Project row supply_step_half holds 0.5 LSB at every
       corner.
     - Rows supply_step and supply_step_half at every corner; 0.465 LSB
       at slow_cold at commit 1dffb3b (section 1.13). Crossings with a
       2 MOhm reference in the KOMID Crossings Record.
   * - R15
     - Output resistance read 250 ns after an output step, while the
       gate lines still recovered: 11.9 to 17.5 MOhm against about
       390 to 990 MOhm settled, so the model's output conductance was
       about 35 times too large and a fault was judged on a settling
       artefact.
     - moderate
     - The array bench takes every figure from operating points
       (section 2.11). model_rout_high holds the datasheet's guaranteed
       150 MOhm. fault_cascode_gate is planted on that row.
     - Row model_rout_high at every corner; faults fault_cascode_gate
       and fault_array_vbp_to_vss (section 4.2); doc/yield.rst rerun.
   * - R16
     - The switch-drop row (0.287 V against 0.3 V at fast_hot) guarded
       a budget, not a limit. At slow_cold the full scale holds within
       0.04 LSB up to 2.4 V out, so the compliance was understated by
       about 0.6 V.
     - minor
     - Project row compliance_voltage, VDD less the highest output
       within 0.5 LSB, at most 0.65 V (section 1.14). The switches'
       block row now holds their share of it at VDD - 0.65 V (section
       3.2).
     - Rows compliance_voltage (bench headroom) and switch_share
       (signoff/komid_steer.toml) at every corner.
   * - R17
     - Power-up only into the ideal 10 uA sink, which pulls the IREF pin
       to -1.27 V while VDD is low, forward-biasing the VCP filter's
       n-well in a way the models do not show.
     - moderate
     - Start-up bench into an sg13_hv NMOS cascode sink whose input
       comes up with VDD (section 1.15). No circuit change was needed.
     - Rows startup_high, startup_low (at most 20 us),
       startup_iref_well and startup_vbpm_well (at least -0.3 V) at
       every corner.
   * - R18
     - VDD entered the array at one end of a 0.4 um metal-5 bus. About
       1 mV of drop in the high range, -0.5 % of full scale, which
       capacitance-only extraction never sees, with the range ratio
       already at 3.968 against 3.92.
     - moderate
     - Top-metal-1 VDD bus fed from both ends and a strap over every
       column (section 3.3). Worst slice 0.049 mV from the pin at
       252 uA.
     - One extraction with resistance outside CI,
       ``signoff sim crossings/komid_array_rc.toml vdd_drop --corner
       tt``.

Two lesser items were fixed in the same change. The switched master
cascodes kept 11 mV of drain margin at ff, 125 C with wcs resistors,
about two sigma of their threshold mismatch. A 3u/0.4u range switch
raises that to 19.5 mV, 3.8 sigma, with the source devices' margin
unchanged (section 1.12, covered by the master runs of ``make
crossings``). Three runs of the crossings record had been made outside
make. They are now part of ``make crossings``, which also simulates the
extracted array and switches.

5. Review of the KOMID8 plan
============================

The plan of KOMID8, the segmented 8-bit member, was reviewed before
design work by one reviewer who had no part in it and had only the
specification and the plan. The reviewer worked concrete cases through
it from the kit's model files and KOMID's measured figures, with no
simulation. The plan was fixed before the first cut, and its five
findings are listed below with the run that covers each. Every KOMID8
figure named here is from the schematic, and from the run of
``signoff run signoff/komid8.toml`` at commit 2049cbe unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Supply step, slow_cold, low range, code 255: the gate path, the
       reference's 20 MOhm and 510 drains on the element nets sum to
       about 3.6 LSB against a 2 LSB row.
     - serious
     - The row is KOMID's own 1 uA, 4 LSB, with 2 LSB as a stretch
       row. The VBP filter was to be sized for the supply step and the
       VCP capacitor raised. The first cut showed the peak to be the
       drain junctions' displacement current, which no filter carries,
       so the filters were sized for the range change instead (KOMID
       Design Notes, section 5.5).
     - Rows supply_step (4 LSB) and supply_step_stretch (2 LSB) at
       every corner: 2.989, 3.033 and 2.915 LSB at tt, slow_cold and
       fast_hot. The stretch row is in signoff/pending.
   * - K2
     - CI time: 42 operating points a sample at 8 to 10 s each, and
       function and model walks of 512 codes, 65 to 115 minutes on
       8 cores.
     - serious
     - Linearity from the array block bench with the 19 element nets
       held, two operating points a sample. Function rows on the
       reduced code set at every corner. The full walk is the make
       target ``komid8-walk`` outside CI.
     - ``signoff run signoff/komid8.toml`` whole at commit 2049cbe:
       9 min 21 s on 8 cores, of which the three function walks take
       about 9 minutes side by side. The walk of all 512 states took
       39 min on one core and stayed within 0.0067 LSB of the sums
       (design notes, section 5.6).
   * - K3
     - ff, 125 C, wcs resistors, 3.0 V, low range: with KOMID's R_b the
       switched master cascodes sit 40 to 60 mV in triode at a quarter
       of the current.
     - moderate
     - R_b chosen again, 58.5 um of rppd (about 30 kOhm, 0.30 V),
       where the least margins of the switched cascodes and of the
       source devices are equal.
     - The master-margin deck crossings/komid8_master.sp for a fixed
       and a switched slice at ff, 125 C with wcs resistors and ss,
       125 C with bcs resistors, 30 samples: least margin 0.052 V
       (KOMID Crossings Record, section 5).
   * - K4
     - Range change: settling 8 bits takes 6.3 to 6.8 time constants
       of a pole no filter changes, about 3 us against a 2 us row.
     - moderate
     - Row of 4 us. The VBP filter is sized for it, with a low-range
       time constant of 0.29 us (section 5.5 of the design notes).
     - Row range_settle at every corner: 3.279, 3.410 and 3.503 us at
       tt, slow_cold and fast_hot.
   * - K5
     - Top level written from the plan's port table: the array had no
       VSS port, and T1..T15 named both the decoder's outputs and the
       segment current nets.
     - moderate
     - komid8_array has VSS, the segment nets are C1..C15 and the
       decoder's outputs T1..T15.
     - The netlists spice/komid8_array.spice, spice/komid8_decoder.spice
       and spice/komid8_top.spice, and every whole-DAC bench, which
       simulates that top level. LVS of the drawn array is not run
       yet, because KOMID8 is not drawn.

The reviewer's lesser items are in the plan too. The skewed MSB pins
are a settle case of their own (row settle_skew, 31.88 ns at slow_cold),
the missing OpenROAD flow is a row of signoff/pending with its reason,
the decoder fault fault_decoder_swap is planted on the decoder row, and
the segments' mean-square radii are equal to within 3.4 % in the
placement map.

6. Review of KOMID8's first cut
===============================

KOMID8's first cut, its netlists, benches and waveforms at tt, was read
by one reviewer, and the plan's changes that follow from it by a
second, neither of whom had a part in them. Their findings on KOMID8
are listed below with the run that covers each, and the finding on
KOMID's macro is in section 7. Run N is ``signoff run
signoff/komid8.toml`` at commit 3d58e5d, on the schematics with
their wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K6
     - Supply step, slow_cold: no KOMID8 netlist held a wire estimate,
       and KOMID's bit-net wiring scaled to 510 slices would add 3 to
       3.5 LSB to 3.03 LSB against 4 LSB.
     - serious
     - Estimated wire loads on every net of every KOMID8 block, from
       KOMID's extractions and the route lengths (design notes,
       section 5.9).
     - Run B (``signoff run signoff/komid8.toml`` at commit c99a9b5,
       the first cut with its loads): supply step 3.57 to 3.78 LSB,
       every other row as before. Run N on the new structure.
   * - K7
     - The same row's 2 LSB stretch: the notes gave the peak to the
       cascode drain junctions alone and proposed shared drains.
     - serious
     - The split measured path by path on the first cut (design notes,
       section 5.5), and the cascodes moved beside the switches with
       the source nets over VDD (section 5.10).
     - Scratch runs of section 5.5. Rows supply_step and
       supply_step_stretch in run N: 1.553, 1.660 and 1.416 LSB at tt, slow_cold and
       fast_hot.
   * - K8
     - Code 255, high range: the global 1 TOhm shunt moved the output
       by 0.075 LSB and would hide an open pin of an extraction.
     - moderate
     - No deck sets rshunt. benches/komid8_stack_nodes.spice puts
       100 GOhm on each of the 50 inner stack nodes of the decoder and
       the delay cell, and tests/komid8_stack_tests.tcl checks the list
       against the netlists (section 5.1).
     - Every whole-DAC row of run N. The fix moves the output by at
       most 1.3e-6 LSB (section 5.1).
   * - K9
     - settle_skew at tt: the notes said T1 fell to 0.86 V and the
       segments only began to switch.
     - minor
     - Note 5.8 corrected from the waveforms: T1 low for 0.31 ns,
       segments 1 to 7 switched fully to the dump and back, glitch
       6.73 LSB.
     - Row settle_skew in run N: 32.3 ns at worst.
   * - K10
     - High range, code 255, tt: the reference's 20 MOhm alone moves
       full scale by 0.38 uA, so half an LSB is out of reach.
     - serious
     - Row supply_step_high of 2 LSB with a 1 LSB stretch row, from the
       supply-step bench in the high range (``--at range=1``).
     - Row supply_step_high in run N: 1.101, 1.118 and 1.061 LSB. The stretch row is
       in signoff/pending after three attempts (section 5.11).
   * - K11
     - ss, 125 C, bcs, high range: at four times the cascode density
       the fixed source devices' margin falls below zero with R_b of
       58.5 um.
     - serious
     - Group cascodes in the master at the array's density and R_b of
       82.5 um (about 43 kOhm), chosen from the margin deck with 30
       samples at both crossings (section 5.10).
     - crossings/komid8_master.sp with 30 samples at ss_bcs_hot and
       ff_wcs_hot: least margin 14.3 mV, 5.8 sigma of its spread
       (KOMID Crossings Record, section 5).
   * - K12
     - Low range, code 127, IOUT at 1.5 V, fast_hot: with the output
       switches' n-wells on the element nets their drains at IOUT would
       be forward-biased.
     - serious
     - The output switches' n-wells stay on VDD. The compliance bench
       adds code 127 in the low range (section 5.12).
     - Row compliance_partial in run N: 0.0025 LSB at worst.

7. Drawn macro
==============

One finding on the extraction of the drawn macro is listed below with
the outcome and the runs that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Three extracted nets reach no device and are tied to ground
       through 1e15 Ohm by sign-off, at (179.25, -51.9),
       (41.75, -51.9) and (60.93, -32.35) um in the extraction's
       coordinates. One holds 12.7 fF to VDD, which no bench sees.
     - minor
     - None in the layout. The nets are the bodies of the three rppd
       resistors, R_b in the master and XRF in each filter, which
       Magic extracts as nodes of their own. Tying a body would short
       its resistor. The kit's rppd model already carries most of that
       capacitance on the resistor's ends, and moving all of it there
       raises the supply step by at most 0.0033 LSB (KOMID Design
       Notes, section 3.9).
     - ``signoff run signoff/komid_top.toml -j 2`` at commit 6d9aaac
       (SIGNOFF PASS, the three Rfloat lines present), and the
       supply-step runs at commits ee91105 and 6d9aaac (KOMID Design
       Notes, section 3.9).
