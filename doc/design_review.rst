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
