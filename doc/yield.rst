.. ------------------------------------------------------------------
.. yield.rst    KOMID mismatch yield through the Verilog-A model
.. ------------------------------------------------------------------

====================
KOMID Mismatch Yield
====================

1. Method
=========

1.1 Model
---------

The yield is estimated on the static Verilog-A model of model/komid.va,
which holds one unit error a bit and a range (error0_low to
error5_high, the mean relative error of the bit's units) and the unit
current over the IREF pin current of each range (unit_iref_low and
unit_iref_high). Each drawn set is run through the linearity walk of
benches/linearity.sp with the model in place of the transistors, on the
bench's own reference and 5 kOhm load, and judged by tools/dnl_inl.tcl
against the seven linearity rows of signoff/komid.limits.toml (DNL, INL
and full-scale error of each range, and the range ratio). The limits
are read from that file.

1.2 Nominal parameters
----------------------

The nominal parameters of each corner are those of the model bench
(``signoff sim signoff/komid.toml model``), which takes them from one
run of benches/array.sp without mismatch on the whole extracted macro,
the flat capacitance-only extraction of komid_top that every bench of
signoff/komid.toml simulates (KOMID Design Notes, section 3.7.3). That
bench solves every figure from DC operating points (KOMID Design Notes,
section 2.11). The deck that the model bench ran for the model is
reused for every set, with only the model line changed.

The nominal bit errors of that run are left out of the sets. In the run
of section 1.5 they are at most 0.0000083 LSB at tt, 0.0000069 LSB at
slow_cold and 0.0000147 LSB at fast_hot, each time for bit 5 of the
high range, and the six bits of each range sum to zero within
0.00000004 LSB. They are at most 0.4 % of the unit sigma of their range.

1.3 Unit spread
---------------

The unit spread is estimated from the 30 fixed-seed mismatch samples of
the array's block bench (``signoff sim signoff/komid_array.toml array
--samples 30``). That configuration extracts the array alone and takes
the master, the filters, the switches and the drivers from their
schematics, which hold no wire-load estimates since the macro was
drawn. The bench solves operating points with the output held at 1.0 V
and prints the error of each bit alone against 2^b units of code 63,
the unit being the current of code 63 less that of code 0, over 63.
With unit errors of standard deviation sigma, the variance of bit b is
2^b (1 - 2^b / 63) sigma^2, because the bit's own units also set the
unit that it is compared with. The unit sigma of a range is the square
root of the mean over bits 0 to 4 of each bit's sample variance (about
its own mean) divided by that factor. Bit 5 is left out, since the six
errors sum to zero. The correlation of the two ranges is pooled in the
same way from the covariance of each bit's errors in the low and high
range.

The spread of unit_iref (the unit current over the IREF pin current at
the same operating point of code 63) holds the master's mismatch and
the mean error of the 63 units. The units' share (sigma^2 / 63 in each
range, with the same correlation) is subtracted from the sample
covariance of the relative unit_iref of both ranges, and the rest is
drawn as the master's shift of both ranges.

1.4 Draw
--------

Each corner draws 500 sets with numpy's default generator (numpy 2.4.6)
and seed 1. A set holds 63 unit errors in each range, drawn as a
bivariate normal with the estimated sigmas and correlation, since the
same slices carry both ranges. Bit b takes the mean error of units
2^b - 1 to 2^(b+1) - 2, numbered from 0. The master's shift, drawn as a
bivariate normal of the two ranges, multiplies the nominal unit_iref of
each range. The sets are written to build/yield/CORNER/sets.txt and the
figures of each set to build/yield/CORNER/results.txt.

1.5 Run
-------

Every figure of section 2 comes from one run of ``make yield`` at
commit 329968a, started at 08:10 UTC on 2026-12-25. It took 21 min
17 s (``time make yield``) on a machine of eight cores, which ``make
crossings`` shared at two jobs for its first 9 min. At each of tt,
slow_cold and fast_hot the target runs these two commands, then
tools/yield_run.py on all three corners::

   signoff sim signoff/komid_array.toml array --corner CORNER --samples 30 -j 2 --out build/yield/CORNER/array
   signoff sim signoff/komid.toml model --corner CORNER -j 2 --out build/yield/CORNER/model
   build/venv/bin/python tools/yield_run.py --corners tt slow_cold fast_hot --samples 30 --sets 500 --seed 1 -j 2

The driver writes its printout to build/yield/summary.txt. It fails
when a sample log or the model bench's deck is missing or lacks a
figure, when a set's ngspice run fails, and when tools/dnl_inl.tcl
refuses a sweep.

The time of each step, taken from the file times of its run folder, is
given in the following table. The array bench includes the extraction
of the array, which took about 3 s, and the model bench that of the
macro, which took about 4 s. The build and the virtual environment were
up to date and took under a second, and tools/yield_run.py took 3 min
21 s in all.

============================  ============  ============  ============
Step                          tt            slow_cold     fast_hot
============================  ============  ============  ============
Array bench, 30 samples       4 min 7 s     5 min 53 s    5 min 12 s
Model bench                   53 s          58 s          51 s
Model runs of the 500 sets    72 s          64 s          65 s
============================  ============  ============  ============

The earlier run, at commit 1c4f0d0, took 24 min 53 s, with 4 min 51 s
to 7 min 7 s for each array bench, 52 s to 60 s for each model bench
and 68 s to 73 s for the sets. It shared the machine with ``make
datasheet`` and ``make crossings`` for much of that time, and its model
bench simulated the extracted array and switches with the other
blocks' schematics and the top level's estimated wire loads. Where
this record compares, it compares with that run.

2. Results
==========

Every set met every linearity row at every corner, and no run failed.
Against the earlier run every figure of the unit spread, of the yield
and of the worst sets is unchanged to the printed digits. Of the
nominal parameters only the output resistance and the model's
agreement moved (section 2.2).

2.1 Unit spread
---------------

The spread estimated from the array samples is given in the following
table. Sigma is relative to the unit current. The master's sigma is
what remains of the spread of unit_iref after the units' share.

==========  ===========  ===========  ===========  ===========  ===========
Corner      Unit sigma   Unit sigma   Correlation  Master       Master
            low (%)      high (%)     of ranges    sigma low    sigma high
                                                   (%)          (%)
==========  ===========  ===========  ===========  ===========  ===========
tt          0.756        0.422        0.994        0.233        0.244
slow_cold   0.868        0.475        0.995        0.267        0.275
fast_hot    0.626        0.357        0.992        0.193        0.205
==========  ===========  ===========  ===========  ===========  ===========

The master's correlation between the ranges is 0.335 at tt, 0.342 at
slow_cold and 0.325 at fast_hot. Taken bit by bit, the low-range unit
sigma at tt lies from 0.63 % (bit 4) to 0.84 % (bit 0), and bit 5 alone
gives 0.80 %. The high range is smaller because its units run at four
times the current, and the two ranges move almost together, because
the same slices carry both.

These figures are those of the earlier run to the printed digits. The
array bench simulates the same netlist as it did then, except for the
wire-load capacitors that the schematic lost, and a capacitor moves no
operating point.

2.2 Nominal parameters
----------------------

The nominal model parameters of each corner, from the model bench, are
given in the following table. The samples' mean unit_iref lies within
0.02 % of the nominal at every corner. The model bench's own agreement
with the transistors, mismatch off, is given in the last line.

====================  ==========  ==========  ==========
Parameter             tt          slow_cold   fast_hot
====================  ==========  ==========  ==========
unit_iref_low         0.100005    0.100003    0.100010
unit_iref_high        0.400020    0.400005    0.400051
rout_low (MOhm)       3798        4781        2193
rout_high (MOhm)      782.1       985.3       389.8
vpin_low (V)          0.7233      0.8430      0.5510
vpin_high (V)         0.8414      0.9450      0.6957
rpin_low (kOhm)       56.80       59.63       55.17
rpin_high (kOhm)      65.45       67.43       65.16
max_error_lsb         0.00124     0.00174     0.00124
====================  ==========  ==========  ==========

The output resistance is the chord of the code-63 current from 0 V to
1.5 V, from operating points. The run at commit 3fb802f read it 250 ns
after a step, while the gate lines still recovered, at 11.9 to
17.5 MOhm in the high range, and the model agreed with the transistors
to 0.010 to 0.019 LSB. With the settled figures it agrees to 0.0012 to
0.0017 LSB.

Against the earlier run, which had the extracted array and switches
with the other blocks' schematics, the low range's output resistance
rose from 3794 MOhm to 3798 MOhm at tt and from 2167 MOhm to 2193 MOhm
at fast_hot, the high range's rose by about 0.1 MOhm at slow_cold and
0.3 MOhm at fast_hot, and the model's agreement at slow_cold went from
0.00199 LSB to 0.00174 LSB. Every other parameter is unchanged to the
printed digits. The cause of the shifts in output resistance was not
traced, and none of them moves a worst set at the printed digits.

2.3 Yield
---------

The share of sets that meet all seven rows is given in the following
table, with its exact (Clopper-Pearson) two-sided 95 % interval.

==========  ==========  ==========  ====================
Corner      Sets met    Share       95 % interval
==========  ==========  ==========  ====================
tt          500 of 500  100 %       99.26 % to 100 %
slow_cold   500 of 500  100 %       99.26 % to 100 %
fast_hot    500 of 500  100 %       99.26 % to 100 %
==========  ==========  ==========  ====================

2.4 Worst sets
--------------

The worst value of each figure over the 500 sets, with its set number,
is given in the following table. The worst is the value closest to its
limit. Every corner uses the same seed, so the same sets are the worst
ones at each corner. The one exception is the high range's full-scale
error at fast_hot, where set 240 (0.584 %) lies just ahead of set 361
(-0.576 %).

==================  ===========  =================  =================  =================
Figure              Limit        tt                 slow_cold          fast_hot
==================  ===========  =================  =================  =================
DNL low (LSB)       0.5          0.203 (442)        0.233 (442)        0.168 (442)
DNL high (LSB)      0.5          0.115 (442)        0.129 (442)        0.097 (442)
INL low (LSB)       0.75         0.111 (442)        0.127 (442)        0.092 (442)
INL high (LSB)      0.75         0.063 (442)        0.070 (442)        0.053 (442)
FS low (%)          +-3          0.75 (142)         0.86 (142)         0.63 (142)
FS high (%)         +-3          -0.69 (361)        -0.79 (361)        0.58 (240)
Range ratio         3.92 to      3.962 (402)        3.959 (402)        3.966 (402)
                    4.08
==================  ===========  =================  =================  =================

The worst DNL is the major carry from code 31 to 32 of set 442, whose
bit 5 is 0.40 % high and bits 2 to 4 are 0.17 % to 0.53 % low at tt.
The full-scale error and the range ratio follow the master's draw,
which sets most of the full-scale spread.

Every worst value and its set number are those of the earlier run to
the printed digits, since the spread, the seed and the master's draw
are the same and the nominal parameters moved only as section 2.2
gives.

3. Limits of the draw
=====================

The draw leaves the following out.

- The nominal bit errors of the extracted macro (below 0.00002 LSB at
  every corner), its wire resistance, which the capacitance-only
  extraction does not hold (KOMID Design Notes, section 3.3), and any
  gradient that the 30 samples do not show.
- The mismatch of the macro as extracted. The samples come from the
  array's block configuration, which extracts the array alone and takes
  the other blocks from their schematics, while the nominal parameters
  come from the whole extracted macro.
- The switches' and drivers' mismatch as a separate term. It is in the
  bench's bit errors, and so in the unit sigma, only as far as it moves
  a bit's current at 1.0 V output.
- The master's mismatch beyond its effect on unit_iref, such as its
  effect on the output resistance and the pin, which are held at their
  nominal values.
- The half-unit slices. Each unit is drawn as one error, which is
  equivalent when the two slices of a unit are independent.
- The uncertainty of the sigmas themselves. From 30 samples and five
  bits the pooled estimate has a standard error of about 6 %, and the
  sets are drawn at the estimate.
- Tails beyond a normal distribution, and correlations other than that
  of the two ranges and of the master's two ranges.
