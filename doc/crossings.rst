.. ------------------------------------------------------------------
.. crossings.rst    KOMID and KOMID8 figures at the crossings outside CI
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
benches/, run once at each crossing without mismatch, except the
master's spread of run G. The benches of runs A to D simulate the whole
macro komid_top from its drawn layout, extracted flat by Magic with
device geometry and capacitance but no wiring resistance, as in
signoff/komid.toml. That netlist holds the array, the switches, the
bias master, both gate filters, the six drivers and the top-level
routes, and no estimated wire load remains. The configuration is
crossings/komid_crossings.toml, which includes signoff/komid.toml, and
with it the locked limits and the project's rows, and adds the
crossings and the master's margin deck. It lies outside signoff/, so CI
does not run it.

The bias master's drain margins come from crossings/master.sp, an
operating point of the whole DAC at code 63 into 1.5 V, which reads
slice 0 in both ranges and a switched slice (slice 5) in the low range.
The deck reads devices by their schematic names, so runs E to G of
section 1.3 simulate the schematic of komid_top (``--schematic``). That
schematic now includes the leaves' schematics and no wire-load
estimates. An operating point holds no capacitance, so removing the
estimates moved none of the margins (section 2.6).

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
       cascodes the least drain margin (0.019 V for the switched slices
       here, 0.232 V at the same corners and -40 C). The gate filters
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

The margins quoted for 125 C come from run E of section 1.3 and those
for -40 C from run F. The reference's output resistance is the
parameter ref_ohms of benches/komid_fixture.spice (20 MOhm). The two
weak-reference crossings set it to 2 MOhm as a corner parameter, and
every other run keeps the default.

1.3 Run
-------

Every figure of section 2 comes from one run of ``make crossings`` at
commit 329968a on 2026-12-25, started at 08:10 UTC, which took 8 min
35 s on 2 cores. At that commit the whole macro is drawn, and
signoff/komid.toml lists komid_top alone with its layout key (KOMID
Design Notes, section 3.7). Its sizes are those of the earlier run: R_b
of 0.5 um by 91 um, a range switch of 3u/0.4u, a series PMOS of 1u/0.5u
in both filters, a VBP filter of 46 um square with 22 um of rppd and a
VCP filter of 40 um square with 10 um of rppd (KOMID Design Notes,
sections 1.11 to 1.13, 3.4 and 3.5). The run reported no uncommitted
change under spice/, benches/, crossings/, tools/ or signoff/.

The earlier run, at commit 57755de, took 637 s. It simulated the array
and the switches from their extractions, the bias master, the filters
and the drivers from their schematics, and the top-level routes as
estimated wire loads to VSS. Where this record compares, it compares
with that run.

The target runs crossings/run.tcl, which runs commands A to G below,
prints every figure, writes them to build/crossings/figures.txt and
takes each verdict from the row lines that ``signoff sim`` prints. It
exits non-zero when a run cannot complete or a bench prints no figure.
A run that ends with status 1 because a row is missed counts as
complete, and the miss stands in the table (KOMID Design Notes, section
2.12). This run ended with every run complete and one row missed.
Every command below is run by ``make crossings``. Run F gives the
cold margins of section 1.2 and run G the mismatch spread of the margins
(sections 2.6 and 3.1). Each table names its run by the letter given
here. CROSSINGS stands for
``slow_cold,fast_hot_3v0,ss_bcs_hot,ff_wcs_hot,fast_hot_wcs_res``.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command
   * - A
     - ``signoff sim crossings/komid_crossings.toml function settle
       supply_step headroom startup --corner CROSSINGS -j 2 --out
       build/crossings/benches``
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
     - ``signoff sim crossings/komid_crossings.toml master --corner
       ss_bcs_hot,ff_wcs_hot --schematic --samples 30 -j 2 --out
       build/crossings/master_spread``

``signoff sim`` marks every run "Not a sign-off", as it does for any run
outside ``signoff run``. It names the configured netlists, which are the
macro's extraction, for runs A to D and the schematic of komid_top for
runs E to G.

2. Results
==========

Every row that ``signoff sim`` judged is met at every crossing with the
20 MOhm reference of the conditions of use, the project's rows
(supply_step_half, compliance_voltage and the four start-up rows)
included. The one row missed is supply_step_half at the two crossings
with a 2 MOhm reference, 0.854 LSB at slow_cold_ref_2meg and 0.843 LSB
at fast_hot_ref_2meg against 0.5 LSB (run D). A 2 MOhm reference lies
outside the conditions of use (section 3.2), and the specification's
supply-step row (1 LSB) is met there. ``signoff sim`` gives no verdict
on the linearity rows in run B, because ``--samples 0`` leaves out the
rows that have samples, and their figures are compared with the limits
in section 2.2. Every drain margin of the bias master is positive, at
every crossing and in every mismatch sample (section 2.6).

Against the earlier run, the supply step with the 20 MOhm reference fell
by 0.11 to 0.17 LSB (section 2.5), the settling times by 0.1 to 1.7 ns
(section 2.4), and the output settles during power-up 15 to 23 mV of
VDD later (section 2.8). The figures at 2 MOhm, the function bench's
errors, the bias master's margins and the compliance voltages are
unchanged to the printed digits, and the linearity figures moved by
0.0002 LSB and 0.0004 % of full scale at most.

2.1 Function
------------

The function bench walks all 64 codes in both ranges after a supply
ramp with no operating point. Its worst settled code off the endpoint
line is given in the following table (run A).

==================  ===============  =========  ======
Crossing            Worst error      Limit      Status
==================  ===============  =========  ======
slow_cold           0.0017 LSB       0.5 LSB    met
fast_hot_3v0        0.0050 LSB       0.5 LSB    met
ss_bcs_hot          0.0041 LSB       0.5 LSB    met
ff_wcs_hot          0.0048 LSB       0.5 LSB    met
fast_hot_wcs_res    0.0062 LSB       0.5 LSB    met
==================  ===============  =========  ======

Every figure equals that of the earlier run to the printed digits.

2.2 Static accuracy without mismatch
------------------------------------

The linearity bench was run with mismatch off, one run a crossing. Its
figures are given in the following table (run B). Every figure is within
the locked limit in the first line.

==================  ========  ========  ========  ========  ========  ========  ======
Crossing            DNL low   DNL high  INL low   INL high  FS low    FS high   Ratio
                    (LSB)     (LSB)     (LSB)     (LSB)     (%)       (%)
==================  ========  ========  ========  ========  ========  ========  ======
Limit               0.5       0.5       0.75      0.75      +-3       +-3       3.92 to 4.08
slow_cold           0.0001    0.0006    0.0004    0.0012    0.0021    -0.0023   3.9963
fast_hot_3v0        0.0001    0.0005    0.0001    0.0013    0.0079    0.0034    3.9950
ss_bcs_hot          0.0001    0.0004    0.0001    0.0010    0.0065    0.0042    3.9949
ff_wcs_hot          0.0003    0.0009    0.0004    0.0038    0.0068    -0.0061   3.9946
fast_hot_wcs_res    0.0001    0.0008    0.0002    0.0025    0.0093    0.0012    3.9948
==================  ========  ========  ========  ========  ========  ========  ======

The walk is a transient, so the drawn capacitance of the macro enters
it. Against the earlier run no DNL or INL figure moved by more than
0.0002 LSB, no full-scale error by more than 0.0004 %, and no range
ratio by more than 0.0001.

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

The earlier run read the same figures, except 0.00187 LSB at ss_bcs_hot
and 125 C.

2.4 Settling
------------

The settle bench steps the high range from code 31 to 32 and back. The
time to the last exit from +-0.5 LSB is given in the following table
(run A). The 32 to 31 step has no row and is given for comparison.

==================  ===============  ==========  ======  ===============
Crossing            31 to 32 (ns)    Limit (ns)  Status  32 to 31 (ns)
==================  ===============  ==========  ======  ===============
slow_cold           13.0             100         met     10.6
fast_hot_3v0        11.0             100         met     6.9
ss_bcs_hot          12.1             100         met     6.9
ff_wcs_hot          14.6             100         met     9.1
fast_hot_wcs_res    12.5             100         met     7.1
==================  ===============  ==========  ======  ===============

The earlier run read 11.2 ns to 14.8 ns for the 31 to 32 step and 8.3 ns
to 11.9 ns for the 32 to 31 step. The rising step is now 0.1 ns to
0.2 ns faster and the falling step 1.3 ns to 1.7 ns faster. The drawn
routes replaced the earlier estimates (5 fF from each bit net and each
gate line to VSS, 50 fF on the output route), and the change was not
traced further.

2.5 Supply step
---------------

The supply-step bench holds code 63 in the low range while VDD steps
from 3.0 V to 3.3 V and back, whatever the crossing's supply. The peak
move of the output is given in the following table (runs A and D),
against the locked row supply_step (1 LSB) and the project's row
supply_step_half, which holds the same figure to 0.5 LSB. The last
column gives the earlier run's figure.

==================  =========  ==========  ===========  ================  ===========
Crossing            Reference  Peak (LSB)  supply_step  supply_step_half  Earlier run
                                           (1 LSB)      (0.5 LSB)         (LSB)
==================  =========  ==========  ===========  ================  ===========
slow_cold           20 MOhm    0.297       met          met               0.465
fast_hot_3v0        20 MOhm    0.311       met          met               0.428
ss_bcs_hot          20 MOhm    0.294       met          met               0.407
ff_wcs_hot          20 MOhm    0.262       met          met               0.392
fast_hot_wcs_res    20 MOhm    0.286       met          met               0.397
slow_cold_ref_2meg  2 MOhm     0.854       met          missed            0.854
fast_hot_ref_2meg   2 MOhm     0.843       met          missed            0.843
==================  =========  ==========  ===========  ================  ===========

With the 20 MOhm reference the largest figure is 0.311 LSB at
fast_hot_3v0, which leaves 0.189 LSB to supply_step_half. In the earlier
run slow_cold read the most, 0.465 LSB, with 0.035 LSB to spare. The
figures fell by 0.11 to 0.17 LSB because the earlier wire-load
estimates put 20 fF on VBPM, 10 fF on the IREF pin and 5 fF on VBP and
on VCP, all to VSS, while the drawn routes run over VDD (KOMID Design
Notes, section 3.7.3).

supply_step_half is missed at both 2 MOhm crossings, by 0.354 LSB at
slow_cold_ref_2meg and 0.343 LSB at fast_hot_ref_2meg. The figures are
those of the earlier run. A 2 MOhm reference lies outside the
conditions of use, which ask for at least 20 MOhm at the IREF pin, and
nearly all of the figure is the reference's own change (section 3.2).

The junctions of the two filters' IN wells are in no netlist, because
Magic's extraction for the kit has no well capacitance. At tt,
slow_cold and fast_hot they add about 0.06 LSB to the supply step
(KOMID Design Notes, section 3.7.4). They were not estimated at the
crossings.

2.6 Bias master margins
-----------------------

The master is designed to keep IREF x R_b at least 0.1 V below its
cascode's threshold (cascode room) and its source devices at least
0.1 V above saturation (source margin). The cascode margin is the
cascode's own drain voltage above its saturation voltage, as the model
reports it, and must stay positive. Slice 0 of the master was read in
each range. The figures are given in the following table (run E, and
run F for the two lines at -40 C, in V). They have no row of the
specification. Every margin of this section equals that of the earlier
run to the printed digits, since an operating point does not see the
wire-load capacitors that the schematic lost.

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
ss_bcs_hot, -40 C   1.468    0.416    0.480    0.497    0.446    0.526    0.226    0.171
ff_wcs_hot, -40 C   1.493    0.509    0.282    0.297    0.247    0.321    0.320    0.267
==================  =======  =======  =======  =======  =======  =======  =======  =======

The 15 switched slices carry current in the low range only. Their
cascodes drain into SW, which sits one range-switch drop above VBPM, so
they keep less margin than slice 0. Slice 5 stands for them in the
following table (run E, and run F for the two lines at -40 C, in V).

==================  ============  ============  ============
Crossing            Switch drop   Casc. margin  Source margin
==================  ============  ============  ============
Target                            0             0.1
tt                  0.017         0.253         0.249
fast_hot            0.014         0.089         0.194
slow_cold           0.023         0.357         0.291
fast_hot_3v0        0.018         0.086         0.193
ss_bcs_hot          0.026         0.205         0.166
ff_wcs_hot          0.018         0.019         0.259
fast_hot_wcs_res    0.014         0.022         0.260
ss_bcs_hot, -40 C   0.023         0.423         0.226
ff_wcs_hot, -40 C   0.015         0.232         0.320
==================  ============  ============  ============

Every entry of the two tables meets its target. Thirty mismatch samples
of the master at the two binding crossings spread each margin as given
in the following table (run G, in V, nominal figures from run E).

===================================  ============  ========  =======  ========  =======
Margin                               Crossing      Nominal   Least    Greatest  Sigma
===================================  ============  ========  =======  ========  =======
Slice 0 cascode, low range           ff_wcs_hot    0.037     0.029    0.049     0.0051
Slice 0 cascode, high range          ff_wcs_hot    0.153     0.144    0.165     0.0052
Slice 5 cascode, low range           ff_wcs_hot    0.019     0.009    0.029     0.0051
Slice 0 source devices, low range    ss_bcs_hot    0.167     0.154    0.175     0.0050
Slice 0 source devices, high range   ss_bcs_hot    0.108     0.095    0.117     0.0052
Slice 5 source devices, low range    ss_bcs_hot    0.166     0.156    0.178     0.0053
===================================  ============  ========  =======  ========  =======

Every sample keeps every cascode in saturation. The least sample of the
high-range source margin, 0.095 V, falls 5 mV below its 0.1 V target,
as it did in the earlier run and at commit a84dfe5 (section 3.1). The
nominal margin is 1.5 sigma above the target.

2.7 Compliance voltage
----------------------

The headroom bench sweeps the forced output from 0 V to VDD in 5 mV
steps at code 63 of the high range and finds the edge where the current
leaves a band of 0.5 LSB about its value at 0 V (KOMID Design Notes,
section 1.14). The compliance voltage is VDD less the edge, and the row
compliance_voltage of signoff/komid.toml holds it to 0.65 V. The slices
column is VDD less the bit-5 net at the edge, and the switch column the
drop of the bit-5 switch there. The figures are given in the following
table (run A).

==================  =====  ========  ==========  ======  ======  ==========  ======
Crossing            VDD    Edge      Current     Slices  Switch  Compliance  Status
                    (V)    (V)       (uA)        (V)     (V)     (V)
==================  =====  ========  ==========  ======  ======  ==========  ======
Limit                                                            0.65
slow_cold           3.0    2.617     251.72      0.302   0.081   0.383       met
fast_hot_3v0        3.0    2.504     252.08      0.418   0.078   0.496       met
ss_bcs_hot          3.0    2.447     251.93      0.439   0.114   0.553       met
ff_wcs_hot          3.0    2.516     251.95      0.407   0.077   0.484       met
fast_hot_wcs_res    3.6    3.129     252.71      0.408   0.063   0.471       met
==================  =====  ========  ==========  ======  ======  ==========  ======

ss_bcs_hot needs the most, 0.553 V, which leaves 0.097 V to the limit,
because the bit-5 switch drops 0.114 V there. That is 0.07 V more than
the largest figure at the locked corners, 0.483 V at fast_hot on the
same extracted macro (KOMID Design Notes, section 3.7.3), so the locked
corners do not bound this row. Every figure equals that of the earlier
run to the printed digits.

2.8 Start-up
------------

The start-up bench powers the DAC up into a transistor sink, with VDD
ramped from 0 V to the crossing's supply in 10 us, once in each range
(KOMID Design Notes, section 1.15). The start-up time runs from VDD at
3.0 V to the last exit from 0.5 LSB of the final current, and is zero
when the output has settled before. The rows startup_high and
startup_low of signoff/komid.toml hold it to 20 us, and the rows
startup_iref_well and startup_vbpm_well hold the lowest IREF pin and
VBPM voltages to -0.3 V. The figures are given in the following table
(run A). The settled columns give VDD at the point where the output
enters its final band.

==================  ========  ========  ========  ========  ========  ========  ========  ======
Crossing            Sink      Settled   Settled   Start-up  Start-up  Lowest    Lowest    Status
                    Rout      at VDD,   at VDD,   high      low       IREF      VBPM
                    (MOhm)    high (V)  low (V)   (us)      (us)      (mV)      (mV)
==================  ========  ========  ========  ========  ========  ========  ========  ======
Limit                                             20        20        -300      -300
slow_cold           211       2.601     2.610     0         0         0.026     0.030     met
fast_hot_3v0        160       2.104     2.099     0         0         0.026     0.030     met
ss_bcs_hot          146       2.305     2.308     0         0         0.026     0.030     met
ff_wcs_hot          187       2.243     2.259     0         0         0.026     0.030     met
fast_hot_wcs_res    187       2.284     2.317     0         0         0.031     0.036     met
==================  ========  ========  ========  ========  ========  ========  ========  ======

The output settles before VDD reaches 3.0 V at every crossing, so both
start-up figures read 0 us, and the rows guard only against a start-up
that fails or hangs. The IREF pin and VBPM never fall below VSS. The
sink keeps at least 146 MOhm and at most 4.93 fF at every crossing,
inside the reference's conditions of use (at least 20 MOhm and at most
50 fF). The sink check gives the same figures at ff_wcs_hot and
fast_hot_wcs_res, which share their MOS, temperature and resistor
corners. VCP rises at most 0.382 V above the IREF pin during the ramp,
at slow_cold, and 0.143 V to 0.230 V at the other crossings.

Against the earlier run the output enters its final band 15 mV to
23 mV of VDD later (2.083 V to 2.590 V then), the lowest IREF pin
voltage is about 5 uV higher and the lowest VBPM voltage about 1 uV
higher, and the largest rise of VCP above the IREF pin fell from
0.385 V to 0.382 V. The sink's figures are unchanged.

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

R_b became 0.5 um by 91 um at commit a84dfe5. With the 2u/0.4u range
switch of that commit, each micrometre of length moved the switched
cascodes' margin by about 4 mV and the high-range source margin by about
3.3 mV the other way, so the targets of section 2.6 held from 89 um to
93.7 um, and 91 um sat in the middle. The two designs are compared in
the following table. The figures are of older commits, at which the
array was simulated from its schematic and the top level carried
estimated wire loads. The margins come from the
command of run E, at commit a84dfe5 for 91 um and in a working copy of
it with R_b set back to 105 um. The row figures come from the commands
of runs A and D at commit 5fc12e4 for 105 um and at commit a84dfe5 for
91 um. The mismatch figures come from the command of run G at the same
two commits (the bench of commit 5fc12e4 did not yet read slice 5).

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
Supply step, slow_cold                        0.560 LSB    0.568 LSB
Supply step, ff_wcs_hot                       0.469 LSB    0.475 LSB
Supply step, slow_cold_ref_2meg               0.854 LSB    0.854 LSB
Settle 31 to 32, ff_wcs_hot                   12.36 ns     12.36 ns
Function, fast_hot_wcs_res                    0.0078 LSB   0.0064 LSB
============================================  ===========  ===========

The mismatch samples spread each margin with a sigma of 5 mV, taken at
ff_wcs_hot for the cascodes and at ss_bcs_hot for the source devices.
At 91 um every sample kept every cascode in saturation, and the least
source margin fell 5 mV below its 0.1 V target. The rows of
signoff/komid.toml on the extracted array are compared in KOMID Design
Notes, section 1.8. The supply step rose by 0.009 LSB at most there.

The switched cascodes' 11 mV at 91 um was about two sigma, and the range
switch is now 3u/0.4u for a three-sigma margin (KOMID Design Notes,
section 1.12). The switch drops 18 mV at ff_wcs_hot, against 26 mV with
2u/0.4u at commit a84dfe5, and the switched cascodes keep 0.019 V there
and 0.022 V at fast_hot_wcs_res (run E). Run G spreads that margin with
a sigma of 5.1 mV, so the nominal margin is 3.8 sigma, and the least of
its 30 samples keeps 9 mV. Slice 0 and the source devices are unchanged
by the wider switch (0.037 V and 0.108 V, run E).

3.2 Weak reference
------------------

With a 2 MOhm reference the supply step reads 0.854 LSB at
slow_cold_ref_2meg and 0.843 LSB at fast_hot_ref_2meg (run D), against
0.297 LSB at slow_cold and 0.311 LSB at fast_hot_3v0 with 20 MOhm
(run A). The specification's row supply_step (1 LSB) is met with
0.146 LSB to spare. The project's row supply_step_half (0.5 LSB) is
missed at both crossings, by 0.354 LSB and 0.343 LSB. The 2 MOhm
figures are those of the earlier run and of the schematic array at
commit a84dfe5 (0.854 LSB), while the 20 MOhm figures have fallen by
0.11 to 0.17 LSB since the earlier run. The drawn routes therefore
changed the DAC's own response to the step but not the 2 MOhm figure.

The bench of run D saves the output and the reference current
(supply_step.txt in each run folder). At slow_cold_ref_2meg the
reference current rises from 10.758 uA to 10.903 uA, so the IREF pin
follows VDD across the 2 MOhm from 1.515 V to 1.807 V, and the output
rises from 67.78 uA to 68.69 uA, which is 6.30 times the rise and the
same ratio as that of the output to the reference before the step. The
output's highest point is its settled value after the step, and it
never falls below its value before the step. At fast_hot_ref_2meg the
reference rises from 10.923 uA to 11.069 uA and the output from
68.82 uA to 69.74 uA. The DAC therefore copies its reference exactly,
and nearly all of the figure is the reference's own change, measured
in the LSB from before the step.

A real sink that loses its cascode is not linear, so the stated
condition of use (at least 20 MOhm at the pin, KOMID Datasheet, section
3.2) stands. Inside it every supply-step row is met at every crossing,
and the miss at 2 MOhm is outside the conditions of use.

4. Not run
==========

The following were not run at the crossings:

- the supply bench;
- the range_step bench at the crossings of section 1.2. At ss, 125 C
  and 3.0 V with wcs passives, which is not one of them, the range
  change misses its 2 us stretch row;
- the linearity rows with mismatch (30 samples), and mismatch in any
  bench other than the master's margins of run G;
- the compliance row above 3.0 V, and any crossing between 3.0 V and
  3.6 V or between the temperature limits;
- ff with wcs resistors and capacitors at -40 C, and ss with bcs at
  -40 C, except for the margins of run F;
- the weak reference at tt, in the high range, or in any bench other
  than the supply step;
- the master margins on the extracted macro, since runs E to G read
  devices by their schematic names and simulate the schematic of
  komid_top;
- the wiring resistance of the macro, since its extraction holds
  capacitance only (the array's VDD drop was checked once at tt, KOMID
  Design Notes, section 3.3);
- the junctions of the two filters' IN wells, which the extraction does
  not hold (estimated at the locked corners only, KOMID Design Notes,
  section 3.7.4);
- a verdict by ``signoff sim`` on the linearity rows, whose figures
  are compared with their limits in section 2.2.

5. KOMID8
=========

5.1 Design as simulated
-----------------------

KOMID8 is simulated from its schematics, komid8_top and the blocks it
includes, through crossings/komid8_crossings.toml. That configuration
includes signoff/komid8.toml with its cells, benches, rows and corners
(tt, slow_cold and fast_hot), and adds the crossings and the master-margin and walk decks. It
lies outside signoff/, so CI does not run it. The array holds 510 slices
of source devices only (4u/4u, KOMID's slice source), and each element's
drains join on its own source net. Every element's cascode stands beside
its switch pair (komid8_cascode inside komid8_steer), sized at 2 uA/um
in the high range, so the element net, which the switch holds near a
fixed voltage, is short and carries one cascode drain in place of a
drain in every slice. The master holds 80 slices, 20 fixed and 60
switched, with one group cascode for each group at the same current
density, a 3u/0.4u range switch and R_b of 0.5 um by 82.5 um of rppd
(about 43 kOhm). The VBP filter is 12 um square with 12 um of rppd and
the VCP filter 62 um square with 2 um.

KOMID8 is not drawn, so no extraction exists. Its own blocks and its top
level carry estimated wire loads, 189 capacitors in all (1.74 pF to VDD
and 0.50 pF to VSS), scaled from KOMID's extracted macro on the
assumption that KOMID8 follows its floor plan. The netlists hold no
wiring resistance and no n-well junction to the substrate, and the
device junctions are those that the kit's sg13_hv models compute from w
and ng. The transient figures (function, settle, supply step, range
change and decoder) therefore depend on those estimates and will move
when the array is drawn. The operating points (master margins,
compliance and the linearity sums) see no capacitance, so the estimates
do not enter them.

5.2 Crossings and run
---------------------

The crossings are those of KOMID, listed with their reasons in the
table of section 1.2, and the 2 MOhm reference enters through the same
parameter ref_ohms of benches/komid_fixture.spice. Their reasons carry
over to KOMID8's master, whose R_b and cascodes play the same parts,
but the margins quoted there are KOMID's. KOMID8's own are in section
5.8.

Every figure of this section comes from one run of ``make
komid8-crossings`` at commit 6fb6f3b on 2026-12-25, started at
15:12 UTC, which took 1079 s (17 min 59 s) on 2 cores while other
simulations shared the machine. The run reported no uncommitted change
under spice/, benches/, crossings/, tools/ or signoff/, and the later
commits change only this record, the README and a Makefile comment. The
target runs crossings/run.tcl with the argument komid8, which runs
commands 8A to 8G below, writes every figure and verdict to
build/komid8_crossings/figures.txt, and treats a run that ends with
status 1 because a row is missed as complete. It ended with every run
complete and four missed verdicts, one row in run 8A and three in
run 8D. CROSSINGS stands for
``slow_cold,fast_hot_3v0,ss_bcs_hot,ff_wcs_hot,fast_hot_wcs_res``.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command
   * - 8A
     - ``signoff sim crossings/komid8_crossings.toml function settle
       supply_step range_step decoder --corner CROSSINGS -j 2 --out
       build/komid8_crossings/benches``
   * - 8B
     - ``signoff sim crossings/komid8_crossings.toml linearity --corner
       CROSSINGS --samples 0 -j 2 --out build/komid8_crossings/linearity``
   * - 8C
     - ``signoff sim crossings/komid8_crossings.toml compliance --corner
       CROSSINGS --at temp=-40,125 -j 2 --out
       build/komid8_crossings/compliance``
   * - 8D
     - ``signoff sim crossings/komid8_crossings.toml supply_step --corner
       slow_cold_ref_2meg,fast_hot_ref_2meg -j 2 --out
       build/komid8_crossings/weak_reference``
   * - 8E
     - ``signoff sim crossings/komid8_crossings.toml master --corner
       tt,fast_hot,CROSSINGS --schematic -j 2 --out
       build/komid8_crossings/master``
   * - 8F
     - ``signoff sim crossings/komid8_crossings.toml master --corner
       ss_bcs_hot,ff_wcs_hot --at temp=-40 --schematic -j 2 --out
       build/komid8_crossings/master_cold``
   * - 8G
     - ``signoff sim crossings/komid8_crossings.toml master --corner
       ss_bcs_hot,ff_wcs_hot --schematic --samples 30 -j 2 --out
       build/komid8_crossings/master_spread``

``--corner`` replaces each row's corners, so the rows of
signoff/komid8.toml were judged at the crossings, function_tt included.
The supply-step bench ran in both ranges at every crossing, because the
rows supply_step_high and supply_step_high_stretch set range=1, and
``signoff sim`` prints those runs as ``supply_step CROSSING range=1``.
Every KOMID8 cell is a schematic, so ``--schematic`` changes no netlist
in runs 8E to 8G. It only keeps the device names that the master deck
reads. ``signoff sim`` marks every run "Not a sign-off" and names the
schematics it simulated.

5.3 Results in brief
--------------------

Three rows are missed, all of them supply-step rows. At the crossings
with the 20 MOhm reference only the stretch row supply_step_high_stretch
(1 LSB) is missed, with 1.1177 LSB at slow_cold, 1.0614 LSB at
fast_hot_3v0 and 1.0591 LSB at ss_bcs_hot (run 8A). With the 2 MOhm
reference (run 8D) three rows are missed at both crossings, as follows:

- supply_step_high (2 LSB), 3.4567 LSB at slow_cold_ref_2meg and
  3.4162 LSB at fast_hot_ref_2meg;
- supply_step_stretch (2 LSB), 3.4451 LSB and 3.3966 LSB;
- supply_step_high_stretch (1 LSB), 3.4567 LSB and 3.4162 LSB.

supply_step (4 LSB) is met there. Every other row is met at every
crossing, and every drain margin of the master is positive at every
crossing and in every mismatch sample. ``signoff sim`` gives no verdict
on the linearity rows in run 8B, because ``--samples 0`` leaves out the
rows that have samples, and their figures are compared with the limits
in section 5.4.

5.4 Function and static accuracy
--------------------------------

The function bench powers the whole DAC up from a VDD ramp and walks
the reduced code set (0, 255, every segment carry and codes 112 to 127)
in each range. Its figure is the worst settled code off code x nominal
LSB, so it includes the full-scale error. The figures are given in the
following table (run 8A, rows function and function_tt, limit
0.5 LSB).

==================  ===========  ===============  ======
Crossing            Worst error  Worst code       Status
                    (LSB)
==================  ===========  ===============  ======
slow_cold           0.0101       255, low range   met
fast_hot_3v0        0.1126       255, high range  met
ss_bcs_hot          0.1812       255, high range  met
ff_wcs_hot          0.0289       255, low range   met
fast_hot_wcs_res    0.0350       255, low range   met
==================  ===========  ===============  ======

Every worst code is full scale. At ss_bcs_hot the high range's full
scale reads 0.0753 % high in the element sums below, which is 0.19 LSB,
so the function figure there is a full-scale error that the sums show
as well, not an error of the walk. The two crossings with the largest
error are also those with the least source margin in the master
(section 5.8). The cause was not traced further.

The linearity bench was run with mismatch off, one run a crossing. It
sums the element currents of the master, both filters, the array and
the cascodes. The figures are given in the following table (run 8B),
with the limits of signoff/komid8.toml in the first line. Every figure
is within its limit.

==================  ========  ========  ========  ========  ========  ========  ============
Crossing            DNL low   DNL high  INL low   INL high  FS low    FS high   Ratio
                    (LSB)     (LSB)     (LSB)     (LSB)     (%)       (%)
==================  ========  ========  ========  ========  ========  ========  ============
Limit               0.5       0.5       0.75      0.75      +-3       +-3       3.92 to 4.08
slow_cold           0.0001    0.0003    0.0001    0.0003    0.0039    0.0041    3.9980
fast_hot_3v0        0.0008    0.0031    0.0008    0.0030    0.0120    0.0468    3.9985
ss_bcs_hot          0.0004    0.0026    0.0004    0.0025    0.0110    0.0753    3.9996
ff_wcs_hot          0.0006    0.0009    0.0005    0.0009    0.0103    0.0129    3.9972
fast_hot_wcs_res    0.0006    0.0010    0.0006    0.0009    0.0131    0.0183    3.9974
==================  ========  ========  ========  ========  ========  ========  ============

5.5 Output compliance
---------------------

The compliance bench forces the output from 0 V to 1.5 V, first at
code 255 in the high range (row compliance, fixed at 3.0 V and -40 C),
then at code 127 in the low range (row compliance_partial, at the
crossing's supply). Each case was run at -40 C and 125 C, and ``signoff
sim`` judged all ten values of each row against its limit. The spread
of the output current is given in the following table (run 8C, in LSB,
limit 0.5 LSB, every entry met).

==================  ==========  ==========  ==========  ==========
Crossing            compliance  compliance  partial     partial
                    -40 C       125 C       -40 C       125 C
==================  ==========  ==========  ==========  ==========
slow_cold           0.00143     0.00534     0.00062     0.00141
fast_hot_3v0        0.00281     0.01614     0.00139     0.00297
ss_bcs_hot          0.00204     0.02584     0.00074     0.00204
ff_wcs_hot          0.00227     0.00517     0.00120     0.00242
fast_hot_wcs_res    0.00227     0.00517     0.00073     0.00212
==================  ==========  ==========  ==========  ==========

The largest figure, 0.0258 LSB at ss_bcs_hot and 125 C, leaves nearly
all of the limit. Once the row fixes 3.0 V, fast_hot_wcs_res differs
from ff_wcs_hot only in its capacitors, so the two read the same. Its
partial figures are at 3.6 V. At 3.0 V they equal those of ff_wcs_hot.

5.6 Settling and decoder
------------------------

The settle bench steps the high range from code 127 to 128 and back,
first with the code pins aligned (row settle) and then with the four
MSB pins 0.2 ns apart (row settle_skew). Each figure is the later of
the two steps' times to the last exit from +-0.5 LSB. The figures are
given in the following table (run 8A, limit 100 ns for both rows), with
the skewed case's largest excursion.

==================  ==========  ==========  ======  ==============
Crossing            Aligned     Skewed      Status  Skewed glitch
                    (ns)        (ns)                (LSB)
==================  ==========  ==========  ======  ==============
slow_cold           8.66        32.30       met     5.51
fast_hot_3v0        4.84        25.13       met     7.97
ss_bcs_hot          5.13        25.29       met     7.76
ff_wcs_hot          7.93        32.84       met     5.22
fast_hot_wcs_res    6.50        28.97       met     6.72
==================  ==========  ==========  ======  ==============

The decoder bench walks D7 to D4 through all 16 codes with every output
loaded by its driver and switch pair. Its row counts outputs that miss
the thermometer table. The delays are those of the slowest decoder
output and the slowest delay-cell output, from the first pin crossing
to the output's 50 % point, and the skew is their difference. The
figures are given in the following table (run 8A, row decoder, limit
0).

==================  =========  ========  ==========  =======  ======
Crossing            off_table  Decoder   Delay cell  Skew     Status
                               (ns)      (ns)        (ns)
==================  =========  ========  ==========  =======  ======
slow_cold           0          0.894     0.875       0.019    met
fast_hot_3v0        0          0.901     0.863       0.038    met
ss_bcs_hot          0          1.105     1.045       0.060    met
ff_wcs_hot          0          0.921     0.883       0.038    met
fast_hot_wcs_res    0          0.787     0.758       0.029    met
==================  =========  ========  ==========  =======  ======

5.7 Supply step and range change
--------------------------------

The supply-step bench holds code 255 while VDD steps from 3.0 V to
3.3 V and back with 100 ns edges, whatever the crossing's supply, and
reads the peak move of the output in the range's own LSB. The figures
are given in the following table (runs 8A and 8D), against the rows
supply_step (4 LSB) and supply_step_stretch (2 LSB) in the low range
and supply_step_high (2 LSB) and supply_step_high_stretch (1 LSB) in
the high range.

==================  =========  ========  ===========  ========  ========  ===========  ========
Crossing            Reference  Low       supply_step  stretch   High      supply_step  stretch
                               (LSB)     (4 LSB)      (2 LSB)   (LSB)     _high        (1 LSB)
                                                                          (2 LSB)
==================  =========  ========  ===========  ========  ========  ===========  ========
slow_cold           20 MOhm    1.6597    met          met       1.1177    met          missed
fast_hot_3v0        20 MOhm    1.4161    met          met       1.0614    met          missed
ss_bcs_hot          20 MOhm    1.4125    met          met       1.0591    met          missed
ff_wcs_hot          20 MOhm    1.3838    met          met       0.9597    met          met
fast_hot_wcs_res    20 MOhm    1.3822    met          met       0.9993    met          met
slow_cold_ref_2meg  2 MOhm     3.4451    met          missed    3.4567    missed       missed
fast_hot_ref_2meg   2 MOhm     3.3966    met          missed    3.4162    missed       missed
==================  =========  ========  ===========  ========  ========  ===========  ========

With the 20 MOhm reference the low range peaks at the end of the rising
edge and keeps at least 2.3 LSB to its row and 0.34 LSB to its stretch
row. The high range peaks 0.18 us to 0.28 us after the rising edge ends
and keeps at least 0.88 LSB to its row. Its stretch row is missed at
slow_cold, fast_hot_3v0 and ss_bcs_hot, and is met at fast_hot_wcs_res
by only 0.0007 LSB. By the end of the 3.3 V step the output stands
0.38 LSB to 0.42 LSB above its level before, and 0.38 LSB of that is
the 20 MOhm reference's own change of 15 nA.

The bench saves the output and the reference current (supply_step.txt
in each run folder), which give the 2 MOhm case. At slow_cold_ref_2meg
the reference current rises from 10.833 uA to 10.980 uA in the low
range, and the output rises by 6.379 times as much, against an output
of 6.375 times the reference before the step. In the high range the
reference rises from 10.782 uA to 10.928 uA and the output by
25.53 times as much, against 25.50 before. fast_hot_ref_2meg reads the
same ratios (6.381 against 6.376 and 25.56 against 25.51). The peak is
the settled level at the end of the 3.3 V step, and the output never
falls below its level before. The DAC therefore copies its reference,
and the figure is the 2 MOhm reference's own change of about 0.15 uA,
ten times that of 20 MOhm. KOMID's conditions of use ask for at least
20 MOhm at the IREF pin (KOMID Datasheet, section 3.2). KOMID8 has no
datasheet yet, and under the same condition the three misses at 2 MOhm
lie outside it.

The range-step bench holds code 255 and toggles RANGE both ways. The
time from the RANGE edge to the last exit from +-0.5 LSB of the new
range's final current is given in the following table (run 8A, row
range_settle, limit 4 us).

==================  ==========  ==========  ======
Crossing            Low to      High to     Status
                    high (us)   low (us)
==================  ==========  ==========  ======
slow_cold           2.923       3.456       met
fast_hot_3v0        3.541       3.592       met
ss_bcs_hot          3.602       3.913       met
ff_wcs_hot          3.833       3.930       met
fast_hot_wcs_res    3.555       3.610       met
==================  ==========  ==========  ======

ff_wcs_hot, whose filters have the longest time constants, leaves
0.070 us of the 4 us row, and ss_bcs_hot 0.087 us.

5.8 Bias master margins
-----------------------

crossings/komid8_master.sp solves the master alone with the bench
reference and prints VDS - VDSAT of the group cascode and of one source
device of the fixed slices in both ranges, and of the switched slices
in the low range, where they carry current (Sw. in the tables). These
margins have no row, and each must stay positive. The nominal figures
are given in the following table (run 8E, and run 8F for the two lines
at -40 C, in V).

==================  =======  =======  =======  =======  =======  =======  =======  =======
Crossing            IREF x   Switch   Fixed    Fixed    Fixed    Fixed    Sw.      Sw.
                    R_b,     drop,    casc.,   source,  casc.,   source,  casc.,   source,
                    high     low      high     high     low      low      low      low
==================  =======  =======  =======  =======  =======  =======  =======  =======
tt                  0.425    0.016    0.341    0.113    0.270    0.174    0.254    0.174
fast_hot            0.391    0.013    0.186    0.043    0.095    0.106    0.082    0.106
slow_cold           0.462    0.021    0.443    0.163    0.385    0.225    0.364    0.224
fast_hot_3v0        0.390    0.016    0.187    0.043    0.096    0.105    0.080    0.105
ss_bcs_hot          0.390    0.024    0.310    0.018    0.215    0.083    0.191    0.083
ff_wcs_hot          0.476    0.016    0.126    0.102    0.036    0.164    0.020    0.163
fast_hot_wcs_res    0.477    0.013    0.125    0.103    0.035    0.165    0.022    0.164
ss_bcs_hot, -40 C   0.378    0.021    0.503    0.104    0.445    0.165    0.424    0.165
ff_wcs_hot, -40 C   0.462    0.014    0.315    0.189    0.259    0.248    0.246    0.248
==================  =======  =======  =======  =======  =======  =======  =======  =======

Every margin is positive. The cascode margins are least at ff_wcs_hot
and fast_hot_wcs_res, where R_b is high, and the source margins at
ss_bcs_hot, where R_b is low. Both are far larger at -40 C. KOMID's
master is designed to keep its source devices 0.1 V above saturation
(section 2.6), and KOMID8's does not. Its fixed source devices keep
0.043 V in the high range at the locked corner fast_hot and 0.018 V at
ss_bcs_hot.

Thirty mismatch samples of the master at the two crossings spread each
margin as given in the following table (run 8G, nominal figures from
run 8E).

=================================  ==========  ==========  ==========  ==========  ==========  ==========
Margin                             ss_bcs_hot  ss_bcs_hot  ss_bcs_hot  ff_wcs_hot  ff_wcs_hot  ff_wcs_hot
                                   nominal     least       sigma       nominal     least       sigma
                                   (V)         (V)         (mV)        (V)         (V)         (mV)
=================================  ==========  ==========  ==========  ==========  ==========  ==========
Fixed cascode, high range          0.310       0.305       2.07        0.126       0.120       2.29
Fixed source device, high range    0.018       0.014       2.45        0.102       0.097       2.69
Fixed cascode, low range           0.215       0.210       2.01        0.036       0.030       2.23
Fixed source device, low range     0.083       0.080       2.18        0.164       0.160       2.37
Sw. cascode, low range             0.191       0.187       1.38        0.020       0.016       1.52
Sw. source device, low range       0.083       0.080       1.42        0.163       0.160       1.55
=================================  ==========  ==========  ==========  ==========  ==========  ==========

Every sample keeps every margin positive. The margin that binds is that
of the fixed source devices in the high range at ss_bcs_hot, with a
least sample of 0.0143 V and a nominal margin of 7.5 sigma. The
switched cascodes at ff_wcs_hot come next, with a least sample of
0.0162 V and a nominal margin of 13.2 sigma. R_b of 82.5 um thus
splits the window nearly evenly in volts (0.018 V and 0.020 V nominal)
and leaves the source devices the smaller share in sigma. IREF x R_b
spreads with a sigma of 1.0 mV at ss_bcs_hot and 1.3 mV at ff_wcs_hot.

5.9 Not run
-----------

The following were not run at the crossings:

- the supply bench, whose row fixes 3.3 V and 27 C;
- the linearity rows with mismatch, the walk of all 512 states, and
  mismatch in any bench other than the master's margins of run 8G;
- the model row, whose Verilog-A model is not built, and the RTL
  benches, which no corner bears on;
- the compliance row above 3.0 V, and any crossing between 3.0 V and
  3.6 V or between the temperature limits;
- the weak reference at tt or in any bench other than the supply step;
- a layout, an extraction, wiring resistance and the n-well junctions to
  the substrate, none of which KOMID8 has yet.
