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
DAC at code 63 into 1.5 V, which reads slice 0 in both ranges and a
switched slice (slice 5) in the low range.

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
       master's source devices the least drain margin (0.108 V here,
       0.171 V at the same corners and -40 C). The gate filters have
       their smallest R_f and C_f.
   * - ff_wcs_hot
     - ff
     - 3.0
     - 125
     - wcs
     - wcs
     - High R_b and the low threshold of a hot cascode leave the master
       cascodes the least drain margin (0.011 V for the switched slices
       here, 0.225 V at the same corners and -40 C). The gate filters
       have their longest time constants.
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
commit a84dfe5 on 2026-12-24, which took 469 s on 2 cores. That commit
has R_b of 0.5 um by 91 um and the high-range filter bypass. The
array is simulated from its schematic in this configuration. The target
runs crossings/run.tcl, which issues commands A to E below, prints every
figure, writes them to build/crossings/figures.txt and takes each
verdict from the row lines that ``signoff sim`` prints. It exits
non-zero when a run cannot complete or a bench prints no figure.
Commands F to H were run by hand at the same commit. F gives the cold
margins of section 1.2, G the rows of signoff/komid.toml on the
extracted array and H the mismatch spread of the margins (section 3.1).
Each table names its command by the letter given here. CROSSINGS stands
for ``slow_cold,fast_hot_3v0,ss_bcs_hot,ff_wcs_hot,fast_hot_wcs_res``.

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
     - ``signoff sim signoff/komid.toml function supply_step settle
       compliance range_step --corner tt,slow_cold,fast_hot -j 2 --out
       build/ci_rb91``
   * - H
     - ``signoff sim crossings/komid_crossings.toml master --corner
       ss_bcs_hot,ff_wcs_hot --schematic --samples 30 -j 2 --out
       build/mc/L91``

2. Results
==========

Every row is met at every crossing, and every drain margin of the bias
master is positive (section 2.6).

2.1 Function
------------

The function bench walks all 64 codes in both ranges after a supply
ramp with no operating point. Its worst settled code off the endpoint
line is given in the following table (run A).

==================  ===============  =========  ======
Crossing            Worst error      Limit      Status
==================  ===============  =========  ======
slow_cold           0.0017 LSB       0.5 LSB    met
fast_hot_3v0        0.0052 LSB       0.5 LSB    met
ss_bcs_hot          0.0042 LSB       0.5 LSB    met
ff_wcs_hot          0.0050 LSB       0.5 LSB    met
fast_hot_wcs_res    0.0064 LSB       0.5 LSB    met
==================  ===============  =========  ======

In the run of commit 181d07b the largest error was code 45 of the high
range at ff_wcs_hot. The gate lines were read there (VBP, VCP and VBPM
saved in a copy of the run). After RANGE rises at 28 us, VBP settles to
within 0.1 mV of its final value by 33 us, 5 us before the high-range
walk starts.

2.2 Static accuracy without mismatch
------------------------------------

The linearity bench was run with mismatch off, one run a crossing. Its
figures are given in the following table (run B). Every figure is met.

==================  ========  ========  ========  ========  ========  ========  ======
Crossing            DNL low   DNL high  INL low   INL high  FS low    FS high   Ratio
                    (LSB)     (LSB)     (LSB)     (LSB)     (%)       (%)
==================  ========  ========  ========  ========  ========  ========  ======
Limit               0.5       0.5       0.75      0.75      +-3       +-3       3.92 to 4.08
slow_cold           0.0001    0.0004    0.0001    0.0014    0.0028    -0.0019   3.9962
fast_hot_3v0        0.0001    0.0003    0.0001    0.0013    0.0082    0.0045    3.9950
ss_bcs_hot          0.0001    0.0002    0.0001    0.0008    0.0066    0.0046    3.9949
ff_wcs_hot          0.0001    0.0007    0.0001    0.0040    0.0079    -0.0049   3.9946
fast_hot_wcs_res    0.0001    0.0005    0.0001    0.0025    0.0101    0.0024    3.9948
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
slow_cold           0.00038          0.00098
fast_hot_3v0        0.00068          0.00174
ss_bcs_hot          0.00049          0.00186
ff_wcs_hot          0.00056          0.00108
fast_hot_wcs_res    0.00056          0.00108
==================  ===============  ===============

2.4 Settling
------------

The settle bench steps the high range from code 31 to 32 and back. The
time to the last exit from +-0.5 LSB is given in the following table
(run A). The 32 to 31 step has no row and is given for comparison.

==================  ===============  ==========  ======  ===============
Crossing            31 to 32 (ns)    Limit (ns)  Status  32 to 31 (ns)
==================  ===============  ==========  ======  ===============
slow_cold           11.1             100         met     13.8
fast_hot_3v0        9.3              100         met     11.1
ss_bcs_hot          10.5             100         met     11.2
ff_wcs_hot          12.4             100         met     13.8
fast_hot_wcs_res    9.9              100         met     12.1
==================  ===============  ==========  ======  ===============

2.5 Supply step
---------------

The supply-step bench holds code 63 in the low range while VDD steps
from 3.0 V to 3.3 V and back, whatever the crossing's supply. The peak
move of the output is given in the following table (runs A and D).

==================  =============  ==========  =========  ======
Crossing            Reference      Peak (LSB)  Limit      Status
==================  =============  ==========  =========  ======
slow_cold           20 MOhm        0.568       1 LSB      met
fast_hot_3v0        20 MOhm        0.527       1 LSB      met
ss_bcs_hot          20 MOhm        0.517       1 LSB      met
ff_wcs_hot          20 MOhm        0.475       1 LSB      met
fast_hot_wcs_res    20 MOhm        0.498       1 LSB      met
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
tt                  1.798    0.468    0.332    0.351    0.270    0.363    0.249    0.194
fast_hot            2.245    0.430    0.208    0.232    0.103    0.220    0.194    0.138
slow_cold           1.376    0.508    0.414    0.430    0.380    0.459    0.291    0.237
fast_hot_3v0        1.647    0.429    0.209    0.233    0.104    0.221    0.193    0.137
ss_bcs_hot          1.531    0.429    0.335    0.361    0.231    0.355    0.167    0.108
ff_wcs_hot          1.553    0.524    0.139    0.163    0.037    0.153    0.259    0.204
fast_hot_wcs_res    2.151    0.526    0.138    0.162    0.036    0.152    0.260    0.205
==================  =======  =======  =======  =======  =======  =======  =======  =======

The 15 switched slices carry current in the low range only. Their
cascodes drain into SW, which sits one range-switch drop above VBPM, so
they keep less margin than slice 0. Slice 5 stands for them in the
following table (run E, in V).

==================  ============  ============  ============
Crossing            Switch drop   Casc. margin  Source margin
==================  ============  ============  ============
Target                            0             0.1
tt                  0.025         0.245         0.249
fast_hot            0.020         0.083         0.194
slow_cold           0.034         0.347         0.291
fast_hot_3v0        0.026         0.078         0.193
ss_bcs_hot          0.039         0.193         0.166
ff_wcs_hot          0.026         0.011         0.258
fast_hot_wcs_res    0.020         0.016         0.260
==================  ============  ============  ============

Every entry meets its target.

3. Findings
===========

3.1 Master cascodes near triode at ff, 125 C, wcs resistors
-----------------------------------------------------------

With R_b of 0.5 um by 105 um, IREF x R_b reached 0.605 V at ff, 125 C
with wcs resistors against a cascode threshold of 0.685 V in the low
range, and slice 0's cascode sat 19 mV into triode. The switched
slices' cascodes, which the master bench did not read then, sat 44 mV
into triode. The low range is the tighter one because each slice
carries 0.5 uA and its cascode's gate-source voltage is smaller. The
resistors set the case, not the capacitors or the supply, so
fast_hot_wcs_res at 3.6 V gives nearly the same margins as ff_wcs_hot at
3.0 V. No row detected it, because the 4 um source devices hold their
current within a few millivolts of drain movement.

R_b is now 0.5 um by 91 um (commit a84dfe5). Each micrometre of length
moves the switched cascodes' margin by about 4 mV and the high-range
source margin by about 3.3 mV the other way, so the targets of section
2.6 hold from 89 um to 93.7 um, and 91 um sits in the middle. The two
designs are compared in the following table. The 105 um margins come
from run E with R_b set back to 105 um in a working copy of commit
a84dfe5, the 105 um row figures from runs A, D and G at commit 5fc12e4,
and the mismatch figures from run H (at commit 5fc12e4 for 105 um,
whose bench did not yet read slice 5).

============================================  ===========  ===========
Figure                                        R_b 105 um   R_b 91 um
============================================  ===========  ===========
Cascode margin, slice 0, low, ff_wcs_hot      -0.019 V     0.037 V
Cascode margin, slice 5, low, ff_wcs_hot      -0.044 V     0.011 V
Cascode margin, slice 5, low, fast_hot        0.037 V      0.083 V
Source margin, high, ss_bcs_hot               0.154 V      0.108 V
Source margin, high, fast_hot                 0.184 V      0.138 V
Least of 30 samples, slice 0 cascode, low     -0.028 V     0.029 V
Least of 30 samples, slice 5 cascode, low                  0.001 V
Least of 30 samples, source, high             0.140 V      0.095 V
Supply step, slow_cold (run A)                0.560 LSB    0.568 LSB
Supply step, ff_wcs_hot (run A)               0.469 LSB    0.475 LSB
Supply step, slow_cold_ref_2meg (run D)       0.854 LSB    0.854 LSB
Settle 31 to 32, ff_wcs_hot (run A)           12.36 ns     12.36 ns
Function, fast_hot_wcs_res (run A)            0.0078 LSB   0.0064 LSB
============================================  ===========  ===========

The mismatch samples spread each margin with a sigma of 5 mV, taken at
ff_wcs_hot for the cascodes and at ss_bcs_hot for the source devices.
Every sample keeps every cascode in saturation, and the least source
margin falls 5 mV below its 0.1 V target. The rows of signoff/komid.toml
on the extracted array are compared in design note 1.8. The supply
step rises by 0.009 LSB at most there.

3.2 Weak reference
------------------

With a 2 MOhm reference the supply step reads 0.854 LSB at slow_cold,
against 0.568 LSB with 20 MOhm, and meets its row with 0.15 LSB to
spare. The output and the reference current were saved in a copy of the
slow_cold_ref_2meg run at commit 181d07b. The IREF pin follows VDD from 1.435 V to
1.725 V, the reference current rises from 10.717 uA to 10.863 uA, and
the output settles from 67.52 uA to 68.44 uA, which is 6.3 times the
rise. The DAC therefore copies its reference exactly, and nearly all of
the figure is the reference's own change, measured in the LSB from
before the step. A real sink that loses its cascode is not linear, so
the stated condition of use (at least 20 MOhm at the pin, KOMID
Datasheet, section 3.2) stands.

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
- the extracted array, since this configuration simulates the array
  from its schematic.
