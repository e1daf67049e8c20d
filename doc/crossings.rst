.. ------------------------------------------------------------------
.. crossings.rst    KOMID figures at the crossings outside CI
.. ------------------------------------------------------------------

===============
KOMID Crossings
===============

1. Conditions
=============

1.1 Design and benches
----------------------

CI judges KOMID at tt, slow_cold and fast_hot. The crossings below stay
within the specification's ranges (3.0 V to 3.6 V, -40 C to 125 C) and
set the MOS corner against the supply, the temperature and the resistor
and capacitor corners. Every bench is the project's own deck from
benches/, run once at each crossing on the schematic with estimated wire
loads and without mismatch. The configuration is
crossings/komid_crossings.toml, which includes the locked limits and
lies outside signoff/, so CI does not run it. The bias master's drain
margins come from crossings/master.sp, an operating point of the whole
DAC at code 63 into 1.5 V.

1.2 Crossings
-------------

The crossings and the reason for each are listed in the following table.
The HBT corner follows the resistors, since KOMID contains no HBT.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 7 47

   * - Crossing
     - MOS
     - VDD (V)
     - Temp (C)
     - res
     - cap
     - Reason
   * - slow_cold
     - ss
     - 3.0
     - -40
     - wcs
     - wcs
     - The locked corner itself, which already sits at the lowest
       supply. It holds the lowest IREF pin voltage.
   * - fast_hot_3v0
     - ff
     - 3.0
     - 125
     - bcs
     - bcs
     - fast_hot at the lowest supply, which lowers the IREF pin by
       0.6 V.
   * - ss_bcs_hot
     - ss
     - 3.0
     - 125
     - bcs
     - bcs
     - Low R_b and the larger overdrive of a hot cascode leave the
       master's source devices the least drain margin (0.154 V here,
       0.217 V at the same corners and -40 C). The gate filters have
       their smallest R_f and C_f.
   * - ff_wcs_hot
     - ff
     - 3.0
     - 125
     - wcs
     - wcs
     - High R_b and the low threshold of a hot cascode leave the master
       cascode the least drain margin (-0.019 V here, 0.190 V at the
       same corners and -40 C). The gate filters have their longest
       time constants.
   * - fast_hot_wcs_res
     - ff
     - 3.6
     - 125
     - wcs
     - bcs
     - fast_hot with only its resistors at wcs, the case of finding R5
       of the design review.
   * - slow_cold_ref_2meg
     - ss
     - 3.0
     - -40
     - wcs
     - wcs
     - slow_cold with a 2 MOhm reference (finding R4). Only the supply
       step is run.
   * - fast_hot_ref_2meg
     - ff
     - 3.6
     - 125
     - bcs
     - bcs
     - fast_hot with a 2 MOhm reference. Only the supply step is run.

The margins quoted for -40 C come from run F of section 1.3. The
reference's output resistance is the parameter ref_ohms of
benches/komid_fixture.spice (20 MOhm). The two weak-reference crossings
set it to 2 MOhm as a corner parameter, and every other run keeps the
default.

1.3 Run
-------

Every figure of section 2 comes from one run of ``make crossings`` at
commit 181d07b on 2026-12-24, which took 528 s on 2 cores. The target
runs crossings/run.tcl, which issues commands A to E below, prints
every figure, writes them to build/crossings/figures.txt and judges each
against its locked row. It exits non-zero when a run cannot complete or
a row's figure is missing. The driver has since been changed to take
each verdict from the row lines that ``signoff sim`` prints, in place of
a reading of the limits file of its own, and to fail a bench that
prints no figure. The changed driver was run once, at commit 90deb65 with that
change and the high-range filter bypass in place, with the array still
simulated from its schematic in this configuration (``make crossings``,
2026-12-24, 468 s on 2 cores). Every row was met: function 0.0078 LSB at
worst (fast_hot_wcs_res), settle 12.4 ns, supply step 0.56 LSB with the
20 MOhm reference and 0.85 LSB with 2 MOhm, and compliance 0.0012 LSB.
The tables of section 2 are from the earlier run. Commands F and G were run by hand at the same
commit, F for the cold margins of section 1.2 and G for the typical
supply step of section 3.1. Each table names its command by the letter
given here. CROSSINGS stands for
``slow_cold,fast_hot_3v0,ss_bcs_hot,ff_wcs_hot,fast_hot_wcs_res``.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command
   * - A
     - ``signoff sim crossings/komid_crossings.toml function settle
       supply_step --corner CROSSINGS -j 2 --out build/crossings/benches``
   * - B
     - ``signoff sim crossings/komid_crossings.toml linearity --corner
       CROSSINGS --samples 0 -j 2 --out build/crossings/linearity``
   * - C
     - ``signoff sim crossings/komid_crossings.toml compliance --corner
       CROSSINGS --at temp=-40,125 -j 2 --out build/crossings/compliance``
   * - D
     - ``signoff sim crossings/komid_crossings.toml supply_step --corner
       slow_cold_ref_2meg,fast_hot_ref_2meg -j 2 --out
       build/crossings/weak_reference``
   * - E
     - ``signoff sim crossings/komid_crossings.toml master --corner
       tt,fast_hot,CROSSINGS --schematic -j 2 --out build/crossings/master``
   * - F
     - ``signoff sim crossings/komid_crossings.toml master --corner
       ss_bcs_hot,ff_wcs_hot --at temp=-40 --schematic -j 2 --out
       build/crossings/master_cold``
   * - G
     - ``signoff sim signoff/komid.toml supply_step --corner tt,fast_hot
       -j 2 --out build/crossings/supply_step_ci``

2. Results
==========

Every row is met at every crossing. The bias master's cascode leaves
saturation in the low range at ff, 125 C with wcs resistors, which no
row detects (section 3.1).

2.1 Function
------------

The function bench walks all 64 codes in both ranges after a supply
ramp with no operating point. Its worst settled code off the endpoint
line is given in the following table (run A).

==================  ===============  =========  ======
Crossing            Worst error      Limit      Status
==================  ===============  =========  ======
slow_cold           0.0014 LSB       0.5 LSB    met
fast_hot_3v0        0.0014 LSB       0.5 LSB    met
ss_bcs_hot          0.0008 LSB       0.5 LSB    met
ff_wcs_hot          0.0047 LSB       0.5 LSB    met
fast_hot_wcs_res    0.0027 LSB       0.5 LSB    met
==================  ===============  =========  ======

The largest error, at ff_wcs_hot, is code 45 of the high range. The
gate lines were read there (VBP, VCP and VBPM saved in a copy of the
run): after RANGE rises at 28 us, VBP settles to within 0.1 mV of its
final value by 33 us, 5 us before the high-range walk starts.

2.2 Static accuracy without mismatch
------------------------------------

The linearity bench was run with mismatch off, one run a crossing. Its
figures are given in the following table (run B). Every figure is met.

==================  ========  ========  ========  ========  ========  ========  ======
Crossing            DNL low   DNL high  INL low   INL high  FS low    FS high   Ratio
                    (LSB)     (LSB)     (LSB)     (LSB)     (%)       (%)
==================  ========  ========  ========  ========  ========  ========  ======
Limit               0.5       0.5       0.75      0.75      +-3       +-3       3.92 to 4.08
slow_cold           0.0001    0.0002    0.0001    0.0013    0.0027    -0.0018   3.9962
fast_hot_3v0        0.0001    0.0004    0.0001    0.0013    0.0082    0.0018    3.9949
ss_bcs_hot          0.0001    0.0001    0.0001    0.0008    0.0053    0.0023    3.9948
ff_wcs_hot          0.0001    0.0006    0.0001    0.0040    0.0096    -0.0054   3.9945
fast_hot_wcs_res    0.0001    0.0006    0.0001    0.0025    0.0124    0.0011    3.9947
==================  ========  ========  ========  ========  ========  ========  ======

2.3 Output compliance
---------------------

The compliance row fixes 3.0 V and -40 C. At each crossing it was also
run at 125 C, where the array cascodes' thresholds are lowest. The
spread of the full-scale current from 0 V to 1.5 V is given in the
following table (run C, limit 0.5 LSB, every entry met).
fast_hot_wcs_res differs from ff_wcs_hot only in its capacitors at a
fixed 3.0 V, so the two give the same DC figures.

==================  ===============  ===============
Crossing            -40 C (LSB)      125 C (LSB)
==================  ===============  ===============
slow_cold           0.00033          0.00076
fast_hot_3v0        0.00059          0.00121
ss_bcs_hot          0.00040          0.00114
ff_wcs_hot          0.00050          0.00090
fast_hot_wcs_res    0.00050          0.00090
==================  ===============  ===============

2.4 Settling
------------

The settle bench steps the high range from code 31 to 32 and back. The
time to the last exit from +-0.5 LSB is given in the following table
(run A). The 32 to 31 step has no row and is given for comparison.

==================  ===============  ==========  ======  ===============
Crossing            31 to 32 (ns)    Limit (ns)  Status  32 to 31 (ns)
==================  ===============  ==========  ======  ===============
slow_cold           11.2             100         met     13.6
fast_hot_3v0        9.5              100         met     10.7
ss_bcs_hot          10.7             100         met     10.9
ff_wcs_hot          12.7             100         met     13.2
fast_hot_wcs_res    10.4             100         met     11.5
==================  ===============  ==========  ======  ===============

2.5 Supply step
---------------

The supply-step bench holds code 63 in the low range while VDD steps
from 3.0 V to 3.3 V and back, whatever the crossing's supply. The peak
move of the output is given in the following table (runs A and D).

==================  =============  ==========  =========  ======
Crossing            Reference      Peak (LSB)  Limit      Status
==================  =============  ==========  =========  ======
slow_cold           20 MOhm        0.558       1 LSB      met
fast_hot_3v0        20 MOhm        0.506       1 LSB      met
ss_bcs_hot          20 MOhm        0.493       1 LSB      met
ff_wcs_hot          20 MOhm        0.459       1 LSB      met
fast_hot_wcs_res    20 MOhm        0.477       1 LSB      met
slow_cold_ref_2meg  2 MOhm         0.854       1 LSB      met
fast_hot_ref_2meg   2 MOhm         0.843       1 LSB      met
==================  =============  ==========  =========  ======

2.6 Bias master margins
-----------------------

The master is designed to keep IREF x R_b at least 0.1 V below its
cascode's threshold (cascode room) and its source devices at least
0.1 V above saturation (source margin). The cascode margin is the
cascode's own drain voltage above its saturation voltage, as the model
reports it, and must stay positive. Slice 0 of the master was read in
each range. The figures are given in the following table (run E, in V).
They have no row of the specification.

==================  =======  =======  =======  =======  =======  =======  =======  =======
Crossing            IREF     IREF x   Casc.    Casc.    Casc.    Casc.    Source   Source
                    pin,     R_b      room,    room,    margin,  margin,  margin,  margin,
                    high              low      high     low      high     low      high
==================  =======  =======  =======  =======  =======  =======  =======  =======
Target                                0.1      0.1      0        0        0.1      0.1
tt                  1.727    0.540    0.280    0.299    0.218    0.311    0.300    0.245
fast_hot            2.180    0.497    0.160    0.184    0.057    0.173    0.240    0.184
slow_cold           1.298    0.587    0.357    0.373    0.324    0.402    0.347    0.293
fast_hot_3v0        1.582    0.495    0.161    0.185    0.057    0.174    0.239    0.183
ss_bcs_hot          1.466    0.495    0.288    0.314    0.186    0.308    0.212    0.154
ff_wcs_hot          1.473    0.605    0.080    0.104    -0.019   0.095    0.314    0.260
fast_hot_wcs_res    2.070    0.607    0.078    0.103    -0.020   0.094    0.315    0.261
==================  =======  =======  =======  =======  =======  =======  =======  =======

The cascode room and the cascode margin of the low range are missed at
ff_wcs_hot and fast_hot_wcs_res. Every other entry is met.

3. Findings
===========

3.1 Master cascode in triode at ff, 125 C, wcs resistors
--------------------------------------------------------

At ff, 125 C with wcs resistors, IREF x R_b reaches 0.605 V against a
cascode threshold of 0.685 V in the low range, so the master cascodes
sit 19 mV into triode (run E). The low range is the tighter one
because each slice carries 0.5 uA, and its cascode's gate-source
voltage is smaller. The resistors set the case, not the capacitors or
the supply: fast_hot_wcs_res at 3.6 V gives the same margins as
ff_wcs_hot at 3.0 V.

No row detects it. The source devices' drains move by a few millivolts,
and their 4 um channels make that a full-scale change of 0.002 % of the
low range (ff_wcs_hot, run B, against the fix below). The margin is
still gone, and mismatch of the cascode threshold, which these runs
leave out, moves the edge further.

The proposed fix is R_b of 0.5 um by 90 um of rppd (about 47 kOhm
typical, from 105 um). It was tried in a scratch copy of commit 181d07b
outside the repository, with that one change to
spice/komid_bias.spice, which this record leaves unchanged. The runs
there were:

- ``signoff sim crossings/komid_crossings.toml master --corner
  tt,fast_hot,CROSSINGS --schematic -j 2 --out build/fix_master``
- ``signoff sim crossings/komid_crossings.toml supply_step settle
  --corner tt,fast_hot,CROSSINGS,slow_cold_ref_2meg -j 2 --out
  build/fix_benches``
- ``signoff sim crossings/komid_crossings.toml linearity --samples 0
  --corner ss_bcs_hot,ff_wcs_hot,fast_hot_wcs_res -j 2 --out
  build/fix_linearity``

Their figures are compared with those of the present design (runs A,
B, D, E and G) in the following table.

==========================================  ===========  ===========
Figure                                      R_b 105 um   R_b 90 um
==========================================  ===========  ===========
Cascode room, low range, ff_wcs_hot         0.080 V      0.143 V
Cascode margin, low range, ff_wcs_hot       -0.019 V     0.041 V
Cascode margin, low range, fast_hot         0.057 V      0.106 V
Source margin, high range, ss_bcs_hot       0.154 V      0.105 V
Source margin, high range, fast_hot         0.184 V      0.134 V
Supply step, slow_cold                      0.558 LSB    0.572 LSB
Supply step, tt                             0.539 LSB    0.550 LSB
Supply step, fast_hot                       0.506 LSB    0.516 LSB
Supply step, ff_wcs_hot                     0.459 LSB    0.473 LSB
Supply step, slow_cold_ref_2meg             0.854 LSB    0.854 LSB
Settle 31 to 32, ff_wcs_hot                 12.66 ns     12.66 ns
FS low error, ff_wcs_hot                    0.0096 %     0.0076 %
==========================================  ===========  ===========

With 90 um, every entry of section 2.6 meets its target at tt,
fast_hot and the five crossings, and the supply step rises by at most
0.014 LSB. Settling at the other crossings moved by less than 0.1 ns.
The function bench and the 30-sample linearity rows were not run with
the fix.

3.2 Weak reference
------------------

With a 2 MOhm reference the supply step reads 0.854 LSB at slow_cold,
against 0.558 LSB with 20 MOhm, and meets its row with 0.15 LSB to
spare. The output and the reference current were saved in a copy of the
slow_cold_ref_2meg run. The IREF pin follows VDD from 1.435 V to
1.725 V, the reference current rises from 10.717 uA to 10.863 uA, and
the output settles from 67.52 uA to 68.44 uA, which is 6.3 times the
rise. The DAC therefore copies its reference exactly, and nearly all of
the figure is the reference's own change, measured in the LSB from
before the step. A real sink that loses its cascode is not linear, so
the stated condition of use (at least 10 MOhm at the pin) stands.

4. Not run
==========

The following were not run at the crossings:

- the supply and range_step benches;
- the linearity rows with mismatch (30 samples);
- the compliance row above 3.0 V, and any crossing between 3.0 V and
  3.6 V or between the temperature limits;
- ff with wcs resistors and capacitors at -40 C, and ss with bcs at
  -40 C, except for the margins of run F;
- the weak reference at tt, in the high range, or in any bench other
  than the supply step;
- any extracted netlist, since nothing is drawn yet.
