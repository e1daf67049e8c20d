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
run of benches/array.sp without mismatch on the extracted array. The
deck that this bench ran for the model is reused for every set, with
only the model line changed. The nominal bit errors of that run are
left out of the sets. They are at most 0.0011 LSB at tt, and the six
bits alone add up to 0.0026 LSB more than code 63, so they do not
describe a set of unit errors.

1.3 Unit spread
---------------

The unit spread is estimated from the 30 fixed-seed mismatch samples of
the array's block bench (``signoff sim signoff/komid_array.toml
array --samples 30``). That bench prints the error of each bit alone
against 2^b units of code 63. With unit errors of standard deviation
sigma, the variance of bit b is 2^b (1 - 2^b / 63) sigma^2, because the
bit's own units also set the unit that it is compared with. The unit
sigma of a range is the square root of the mean over bits 0 to 4 of
each bit's sample variance (about its own mean) divided by that
factor. Bit 5 is left out, since the six errors sum to zero. The
correlation of the two ranges is pooled in the same way from the
covariance of each bit's errors in the low and high range.

The spread of unit_iref over the samples holds the master's mismatch
and the mean error of the 63 units. The units' share (sigma^2 / 63 in
each range, with the same correlation) is subtracted from the sample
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
commit 3fb802f on 2026-12-24, which took 46 min on 2 cores while
``make datasheet`` ran on 2 others. At each of
tt, slow_cold and fast_hot the target runs these two commands, then
tools/yield_run.py on all three corners:

.. code-block:: none

   signoff sim signoff/komid_array.toml array --corner CORNER --samples 30 -j 2 --out build/yield/CORNER/array
   signoff sim signoff/komid.toml model --corner CORNER -j 2 --out build/yield/CORNER/model
   python3 tools/yield_run.py --corners tt slow_cold fast_hot --samples 30 --sets 500 --seed 1 -j 2

The driver writes its printout to build/yield/summary.txt. It fails
when a sample log or the model bench's deck is missing or lacks a
figure, when a set's ngspice run fails, and when tools/dnl_inl.tcl
refuses a sweep. Each array run, extraction included, took 10 to 11
min, each model bench 3 min, and the model runs of the 500 sets 100 s,
109 s and 113 s at tt, slow_cold and fast_hot.

2. Results
==========

Every set met every linearity row at every corner, and no run failed.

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
fast_hot    0.626        0.358        0.992        0.193        0.205
==========  ===========  ===========  ===========  ===========  ===========

The master's correlation between the ranges is 0.34 at tt, 0.34 at
slow_cold and 0.33 at fast_hot. Taken bit by bit, the low-range unit
sigma at tt lies from 0.63 % (bit 4) to 0.84 % (bit 0), and bit 5 alone
gives 0.80 %. The high range is smaller because its units run at four
times the current, and the two ranges move almost together, because
the same slices carry both.

2.2 Nominal parameters
----------------------

The nominal model parameters of each corner, from the model bench, are
given in the following table. The samples' mean unit_iref lies within
0.02 % of the nominal at every corner. The model bench's own agreement
with the transistors, mismatch off, is given in the last line.

====================  ==========  ==========  ==========
Parameter             tt          slow_cold   fast_hot
====================  ==========  ==========  ==========
unit_iref_low         0.0999998   0.0999981   0.100004
unit_iref_high        0.399997    0.399986    0.400027
rout_low (MOhm)       40.10       50.22       29.89
rout_high (MOhm)      14.90       17.46       11.90
vpin_low (V)          0.7233      0.8430      0.5510
vpin_high (V)         0.8415      0.9450      0.6957
rpin_low (kOhm)       56.80       59.63       55.17
rpin_high (kOhm)      65.44       67.43       65.16
max_error_lsb         0.0137      0.0101      0.0193
====================  ==========  ==========  ==========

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
ones at each corner.

==================  ===========  =================  =================  =================
Figure              Limit        tt                 slow_cold          fast_hot
==================  ===========  =================  =================  =================
DNL low (LSB)       0.5          0.203 (442)        0.233 (442)        0.168 (442)
DNL high (LSB)      0.5          0.115 (442)        0.129 (442)        0.097 (442)
INL low (LSB)       0.75         0.113 (442)        0.129 (442)        0.094 (442)
INL high (LSB)      0.75         0.068 (442)        0.075 (442)        0.059 (442)
FS low (%)          +-3          0.77 (142)         0.88 (142)         0.66 (142)
FS high (%)         +-3          -0.71 (361)        -0.80 (361)        -0.59 (361)
Range ratio         3.92 to      3.961 (402)        3.957 (402)        3.965 (402)
                    4.08
==================  ===========  =================  =================  =================

The worst DNL is the major carry from code 31 to 32 of set 442, whose
bit 5 is 0.40 % high and bits 2 to 4 are 0.17 % to 0.53 % low at tt.
The full-scale error and the range ratio follow the master's draw,
which sets most of the full-scale spread.

3. Limits of the draw
=====================

The draw leaves the following out.

- The nominal bit errors of the extracted array (at most 0.0011 LSB at
  tt), and any gradient that the 30 samples do not show.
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
