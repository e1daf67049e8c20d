.. ------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ------------------------------------------------------------------

===================
KOMID Design Notes
===================

1. Circuit
==========

1.1 IREF and VCPM ports of the bias master
------------------------------------------

The bias master was first written with both an IREF and a VCPM port, but
the cascode gate node is the IREF pin itself, so VCPM was never connected
inside the block. The port was dropped. The top level takes the VCP
filter's input from IREF.

1.2 Range change slower than the stretch row
--------------------------------------------

The range change settles in 2.32 us at tt, 2.32 us at slow_cold and
2.49 us at fast_hot against the stretch row's 2 us (``signoff sim
signoff/komid.toml range_step``, schematic, no mismatch). Low to high is
the slow direction. The VBP line's time constant is set for the supply
step, which is the binding row, and the supply step is met with about
0.45 LSB to spare (0.54 LSB at tt). This was the first recorded
attempt on the row. The second and third follow in notes 1.6 and 1.7.

1.3 Supply step, dominant path
------------------------------

The supply-step run at slow_cold (``signoff sim signoff/komid.toml
supply_step --corner slow_cold``, schematic array, 2026-12-24) was rerun
in a copy of its run folder with the pin, master and gate-line voltages
saved. The IREF pin follows VDD by 291 mV of the 300 mV step, so the
reference's 50 fF draws C dV/dt of 147 nA during the edge, and the
current out of the pin rises by 162 nA in all. That current is taken
from the master, whose VSG moves by 1.5 mV. After the filter VBP's VSG
moves by 0.8 mV, and the output peaks 0.56 LSB above its value before the
step (0.558 LSB figure). Of that, the 20 MOhm of the reference gives
0.094 LSB that stays after the edge (15 nA into the pin). Path 1 of the
budget is therefore the dominant one.

1.4 Supply step, path 3 from the extracted array
------------------------------------------------

The drawn array's bit nets hold 143.5 fF to nodes that follow VDD (the
VDD lines, VBP, VCP and the cascode source nodes), from 8.2 fF on C0 to
54.3 fF on C5 (``signoff extract signoff/komid_array.toml
komid_array``). At 3 V/us that is 0.43 uA into the output during the
edge, or 0.43 LSB of the low range, against the 0.3 LSB budgeted for
100 fF. The first layout gave 1.41 LSB because the VSS shield ran over
the source gates and C5's track ran beside VDD. Stopping the shield short
of the gates, widening the column pitch from 9 to 12.5 um and placing a
metal-3 VSS strip under each VDD line brought the row to 0.77 LSB at tt,
0.79 LSB at slow_cold and 0.72 LSB at fast_hot on the extracted array
(``signoff sim signoff/komid.toml supply_step --corner
tt,slow_cold,fast_hot``), with the top level's estimates for the array's
own lines removed. C5's metal-2 drain straps and the metal-4 bit tracks
carry the rest.

1.5 Cascode tie-off fault not caught by the compliance row
----------------------------------------------------------

A planted fault that ties the array's cascode gates to VSS at the top
level leaves each slice as its 4 um source device alone. The compliance
row then reads 0.019, 0.015 and 0.023 LSB at tt, slow_cold and fast_hot
(``signoff sim signoff/komid.toml compliance``, extracted array), well
inside 0.5 LSB. Tying them to IOUT reads 0.34 LSB at slow_cold. No tie-off
that keeps the DAC sourcing its current fails the row, because the long
source device already holds the output within it. The design is not
weakened to make such a fault visible. The fault that stands for it is
on the model's output-resistance row (note 4.2).

1.6 Range change, second attempt: filter bypass in the high range
-----------------------------------------------------------------

The waveforms of a range step at tt show that VBPM, IREF, VBP and VCP
fall 205 mV together with one time constant of about 460 ns, while the
switched-slice node SW settles within 11 ns. About 16 pF of gate lines
(the VBP filter capacitor, the 126 array gates and the VCP line) hang on
VBPM through the master's 1/gm of about 22 kOhm in the high range, and
the filters' series path adds 12.9 kOhm in front of the VBP line. A PMOS
(4u/0.5u) across each filter, driven from the bias block's RANGEB, now
shorts the series PMOS and rppd in the high range only. The low range,
where the supply step is judged, keeps the whole filter. The row read
1.80, 1.73 and 2.00 us at tt, slow_cold and fast_hot on the schematic
array, and 1.84, 1.76 and 2.04 us on the extracted array (``signoff sim
signoff/komid.toml range_step --corner tt,slow_cold,fast_hot``). The
supply step, settle, compliance and function rows moved by less than
0.001 LSB or 2 ps. The change is kept.

1.7 Range change, third attempt: idle master gates parked at VDD
----------------------------------------------------------------

The 15 switched master slices took their gates from a node that a pass
PMOS joined to VBPM in the low range and a second PMOS pulled to VDD in
the high range, to take their gate capacitance off VBPM. The row read
1.70, 1.68 and 1.88 us on the schematic array. The supply step grew by
0.02 LSB at every corner (0.576 LSB at slow_cold), and the settle run at
tt stopped with "timestep too small" on a master slice's inner node,
which floats with the idle slices fully off. The change was reverted.

1.8 Self-bias resistor window
-----------------------------

The master's cascode gates sit at the IREF pin and its source gates at
VBPM, so IREF x R_b sets both drain margins and moves them in opposite
directions. With R_b of 0.5 um by 105 um (54 kOhm), IREF x R_b reached
0.605 V at ff, 125 C and 3.0 V with wcs resistors, and slice 0's cascode
sat 19 mV into triode in the low range, while at ss, 125 C with bcs
resistors the source devices kept 0.154 V in the high range (KOMID
Crossings Record, run E). The operating point at ff, 125 C with wcs
resistors showed a second case that the master bench did not read. The
15 switched slices' cascodes drain into SW, which sits 20 to 39 mV above
VBPM behind the range switch, so their margin at that corner was 25 mV
less than slice 0's (-0.044 V). crossings/master.sp now reads slice 5 in the low range
as well.

Each micrometre of R_b moves the switched cascodes' margin by 4 mV and
the source devices' margin by 3.3 mV the other way. Without mismatch,
the lengths that keep every cascode in saturation and every source
device 0.1 V above it run from 89 um to 93.7 um. R_b is now 0.5 um by 91 um (47 kOhm), which
leaves the switched cascodes 0.011 V and the high-range source devices
0.108 V at their worst crossings. Thirty mismatch samples of slice 0
and slice 5 spread each margin with a sigma of 5 mV, and the least
sample is given in the following table with the nominal figures (KOMID
Crossings Record, runs E and H).

=============================================  ===========  ===========
Margin (worst crossing)                        R_b 105 um   R_b 91 um
=============================================  ===========  ===========
Slice 0 cascode, low range (ff_wcs_hot)        -0.019 V     0.037 V
Slice 5 cascode, low range (ff_wcs_hot)        -0.044 V     0.011 V
Source devices, high range (ss_bcs_hot)        0.154 V      0.108 V
Slice 5 cascode, least of 30 samples                        0.001 V
Source devices, least of 30 samples            0.140 V      0.095 V
=============================================  ===========  ===========

The design rows moved as follows on the extracted array, from commit
5fc12e4 to commit a84dfe5 (``signoff sim signoff/komid.toml function
supply_step settle compliance range_step --corner tt,slow_cold,fast_hot
-j 2``, and ``signoff sim crossings/komid_crossings.toml supply_step
--corner slow_cold_ref_2meg,fast_hot_ref_2meg -j 2`` for the 2 MOhm
reference).

==============================  ==========  ==========  ==========
Figure                          Corner      R_b 105 um  R_b 91 um
==============================  ==========  ==========  ==========
supply_step.peak_lsb            tt          0.767       0.776
supply_step.peak_lsb            slow_cold   0.793       0.801
supply_step.peak_lsb            fast_hot    0.718       0.727
supply_step.peak_lsb, 2 MOhm    slow_cold   0.8536      0.8537
supply_step.peak_lsb, 2 MOhm    fast_hot    0.8428      0.8429
settle.t_settle_ns              slow_cold   12.764      12.764
settle.t_settle_ns              fast_hot    10.522      10.528
function.worst_error_lsb        fast_hot    0.0067      0.0074
compliance.fs_change_lsb        fast_hot    0.00059     0.00068
range_step.t_settle_us          tt          1.842       1.823
range_step.t_settle_us          slow_cold   1.764       1.738
range_step.t_settle_us          fast_hot    2.039       2.027
==============================  ==========  ==========  ==========

The supply step rises by 0.008 to 0.009 LSB at every corner, and the
range step, which is still missed at fast_hot, is 12 to 26 ns shorter.
In a copy of the slow_cold supply-step run, the IREF pin sits 78 mV
higher, VBPM keeps its 0.935 V below VDD, and its largest move during
the step grows from 1.57 mV to 1.63 mV. The window is narrow because the range switch's drop is taken from the
switched cascodes. A wider range switch would widen it and is not
built.

1.9 Wider range switch
----------------------

The switched master slices lose the range switch's drop from their
cascodes' drain margin (note 1.8). A range switch of 6u/0.4u in place of
2u/0.4u cut that drop from 26 mV to 9 mV at ff, 125 C with wcs
resistors, and with R_b lengthened to 93 um the two binding margins
rose from 11 mV to 20 mV (switched cascodes, ff_wcs_hot) and from 8 mV
to 15 mV over the 0.1 V target (source devices, ss_bcs_hot) (``signoff
sim crossings/komid_crossings.toml master --schematic``). The supply
step grew from 0.793 LSB to 0.833 LSB at slow_cold, which is the
binding row with the least margin (``signoff sim signoff/komid.toml
supply_step --corner tt,slow_cold,fast_hot``, extracted array and
switches). The change was not kept.

1.10 Range change, fourth attempt: smaller VBP filter capacitor
---------------------------------------------------------------

In the high range the VBP filter's capacitor hangs on VBPM through the
bypass, and it is the largest single part of the gate-line load. It
was cut from 58 um square to 46 um and to 52 um in a working copy of
commit a4b4f54 (``signoff sim signoff/komid.toml range_step
supply_step settle --corner tt,slow_cold,fast_hot``, extracted array
and switches). The following table gives the two rows that moved. The
settle row moved by 1 ps at 52 um and was not run at 46 um.

==============================  ==========  ==========  ==========  ==========
Figure                          Corner      58 um       52 um       46 um
==============================  ==========  ==========  ==========  ==========
range_step.t_settle_us          fast_hot    2.027       1.918       1.822
supply_step.peak_lsb            slow_cold   0.801       0.850       0.900
==============================  ==========  ==========  ==========  ==========

At 52 um the stretch row is met at every corner (1.72 us at tt, 1.64 us
at slow_cold), but the supply step, the binding row with the least
margin, loses 0.05 LSB of its 0.2 LSB. As in note 1.9, the binding
row's margin is kept and the change was not kept. The datasheet gives
the trade for a user who needs the faster range change.

2. Benches
==========

2.1 DC code sweep stalls in ngspice
-----------------------------------

The linearity bench was first a DC sweep of the code. Every point fell
back to dynamic gmin stepping, which took 2 min 47 s for 128 points at
tt and about 10 s a point at slow_cold. Two causes were found. A
B-source that decodes the bits with floor() stops Newton from converging
even at a point where nothing changes, which a pwl() table of the code
avoids. Gray order, a shunt on every node and spice3 gmin stepping were
tried before that cause was found and did not help. With pwl() decoding,
every code change still needed gmin stepping, also with the Newton limit
raised to 200 iterations. In smaller test circuits the array with its
switches converged from one code to the next when the switch gates were
ideal sources, and the drivers converged alone, but together they failed
whenever a driver flipped.

The bench now walks the codes in a transient that starts from the
operating point at code 0 and holds each code 300 ns, which is 30 load
time constants. The walk took 39 s at tt and 4 min 13 s at slow_cold before the pivot
floor of note 2.2 (40 s at slow_cold after it), and agrees with the DC sweep
at tt in every DNL and INL figure to within 0.0007 LSB. The departure
from a DC sweep is listed in signoff/pending.

2.2 Slow corner costs five times more a Newton iteration
--------------------------------------------------------

The same 1.2 us transient of the whole DAC took 3.7 s at tt and 24 s at
ss and -40 C, with 1475 and 1652 Newton iterations. The slowdown follows
the temperature, not the process corner (5.0 s at ss and 27 C), and is
not caused by the rppd model. The linearity walk therefore uses
ngspice's default trapezoidal integration and tolerances, which took
1000 iterations for eight codes against 2200 with Gear and a relative
tolerance of 1e-4.

The cause was found later with a profile of the operating point at
slow_cold (``perf record`` on one ngspice run): most of the time was in
ngspice's sparse solver, not in the PSP model. At -40 C the off devices
leave pivots below the solver's default floor (pivtol = 1e-13), so the
matrix is reordered at every iteration. The operating point took 7.8 s
at -40 C against 2.0 s at 27 C with the same 374 to 390 iterations, and
2.5 s at -40 C with pivtol = 1e-18. One linearity walk at slow_cold with
the seed of sample 1 took 337 s before and 40 s after, with the same
16915 iterations and the same currents to 1e-20 A. The floor is set for
every simulation in ``[spice] options`` of signoff/komid.toml. The
30-sample linearity run at slow_cold then took 3 min 53 s on 8 cores
(``signoff sim signoff/komid.toml linearity --corner slow_cold``).

2.3 Transient step limited to the print step
--------------------------------------------

ngspice limits the time step to the print step when no maximum is given.
The settle bench with a 0.1 ns print step took 3 min 44 s, and the
function bench 6 min 21 s. Each transient now gives its maximum step
(5 ns for settle, 10 ns or 20 ns elsewhere), and the two runs take 10 s
and 81 s at tt with the same figures.

2.4 Settling band never crossed
-------------------------------

The settle and range-step benches find the last exit from a band of
0.5 LSB on both sides of the final current. When the output approaches
from one side only, the measure of the other side finds nothing, and
sign-off voids a run whose figure uses a failed measure. The two
measures that may find nothing are listed in each bench's may_fail, and
the figure still requires that the far side of the band was crossed.

2.5 Control vectors lost after an analysis
------------------------------------------

A ``let`` after an analysis writes into that analysis's plot, so loop
counters defined before it could no longer be found by ``alter``. The
loops now keep their counters where the analysis does not move them,
and read each analysis's results straight after it.

2.6 Linearity walk stopped at the 31 to 32 step
-----------------------------------------------

In the first whole CI run with mismatch, one of the 90 linearity runs
(fast_hot, seed 16) stopped at 9.6003 us, the 31 to 32 step of the low
range, with "Timestep too small ... trouble with node xdut.xfcp.mid",
the inner node of the VCP filter between the series PMOS and R_f. Node
voltages had not moved at that point (MID at 2.425 V, IOUT at 0.143 V),
and 40 Newton iterations a time point instead of 10 did not help, so
Newton is caught on a nearly capacitance-free node at almost zero
current, not on a large swing. Each of these let the run pass: a 2 fF
or 5 fF capacitor on MID (1 fF did not), a 1 pS shunt on every node, a
10 ns maximum step, and Gear integration. A capacitor sized
to make one seed pass and a shunt that would hide a floating node were
not taken. The linearity deck now integrates with Gear: all 30
fast_hot samples then ran (``signoff sim signoff/komid.toml linearity
--corner fast_hot``, 3 min 54 s on 8 cores, worst DNL 0.106 LSB low
range). Against the trapezoidal runs of seeds 1 and 15 at fast_hot and
seed 7 at slow_cold, the currents moved by at most 9.4 nA, which is
0.009 LSB of the low range.

2.7 DC code sweep timed again
-----------------------------

With the pivot floor of note 2.2, the DC code sweep (a copy of the
linearity deck with pwl() decoding of a swept code) and the transient
walk were each run for two mismatch samples on 2 cores, one after the
other (``signoff sim ... linearity --samples 2 -j 2``). The sweep took
159 s at tt and 208 s at slow_cold, against 73 s and 78 s for the walk.
It costs more than twice the walk, so the linearity rows keep the walk,
and the departure stays listed in signoff/pending.

2.8 DC code sweep, third attempt: graded code changes
-----------------------------------------------------

The code pins were driven from one swept source through pwl() tables
in which every bit that changes between two codes ramps over the second
half of a code step, so that no sweep point jumps a driver from rail to
rail. The sweep ran from code 0 to 63 in steps of 0.05 code (1261
points a range) and was read at the whole codes. It matched the walk
(DNL 0.0002 LSB, range ratio 3.996 at tt), but took 12 min 15 s at tt
on one core against 73 s for the walk, and ngspice fell back to dynamic
gmin stepping 177 times (``signoff sim`` on a scratch configuration
with the extracted array, commit 58b8e10, deck not kept). Mid-ramp,
each steering pair passes through a point where both switches are
nearly off. The slice's drain node then has only junction leakage to
hold it in a DC solution, while a transient holds it on its
capacitance. This is the third recorded attempt, and the linearity rows
keep the walk.

2.9 Linearity walk run time
---------------------------

The CI run of commit 74adcae took 39 min 42 s on 8 cores, of which the
90 linearity runs took 13,571 core-seconds, about 150 s each with eight
running at once. A profile of the low-range walk at tt (ngspice rusage,
one run alone) gave 2,569 accepted and 473 rejected time points and
11,418 iterations in 58 s, 80 % of it in the device load of 425 PMOS
instances, 108 of them the array's dummies. The dummies have every
terminal at VDD and carry no current, but the extraction keeps them and
each one is evaluated at every iteration.

Most of the time points follow each code edge, where the truncation
error sets the step. The following table gives the walk with looser
settings, each against the default walk (trtol of 7, 20 ns maximum
step) by the largest change of any code's current.

===============================  ===========  ==============
Walk                             Iterations   Largest change
===============================  ===========  ==============
trtol 7, 20 ns (default)         11,418
trtol 20, 20 ns                  7,726        0.0001 LSB
trtol 20, 50 ns                  6,785        0.0003 LSB
trtol 40, 50 ns                  4,825        0.0003 LSB
trtol 40, 20 ns                  5,668        0.0001 LSB
trtol 20, 100 ns                 6,471        0.0013 LSB
trtol 20, 50 ns, 200 ns a code   6,508        0.0011 LSB
trapezoidal rule, 20 ns          8,606        0.0004 LSB
5 ns code edges                  13,427       0.00001 LSB
===============================  ===========  ==============

Three samples at each corner with trtol of 40 and 50 ns steps
(``signoff sim signoff/komid.toml linearity --corner
tt,slow_cold,fast_hot --samples 3 -j 8``) took 59 s to 81 s a run and
moved every DNL and INL figure by at most 0.0005 LSB against the same
samples of the CI run. The CI run of commit 2573736 with those settings
took 24 min, but slow_cold sample 6 stopped at 11.1 us, the step from
code 36 to 37 of the low range, with "timestep too small" on the
master's node xdut.xbias.f0, and the linearity rows gave no value. The
same deck stopped at the same point with trtol of 10 and 20 at 50 ns,
and ran to the end with trtol of 40 at 20 ns. That setting takes 5,668
iterations for the low range at tt, half of the default walk, with every
code within 0.0001 LSB of it. All 30 samples at slow_cold and fast_hot
were then run with it (``signoff sim signoff/komid.toml linearity
--corner slow_cold,fast_hot -j 8``, 646 s), and slow_cold sample 17
stopped in the same way at 4.8 us, the step from code 15 to 16.

The walk therefore keeps the default truncation error and the 20 ns
step, with which every one of the 90 runs completed in the CI run of
commit 74adcae, and CI takes about 40 min on 8 cores. The stalls come at
major carries at -40 C with mismatch, on the node between a master
slice's source device and its cascode, and only once the time step is
allowed to grow. Shorter holds were not kept either, because at 100 ns
a code the INL at tt rose from 0.0014 LSB to 0.0080 LSB.

2.10 Linearity walk stall: charge on every node
-----------------------------------------------

The stall of note 2.9 was reproduced on a copy of the deck of slow_cold
sample 6 from the CI run of commit 9b33ae0 (its run.sp and cells.spice,
rerun by ngspice alone, low range only). With trtol 40 and 50 ns steps
it stops at 11.1 us in 20 s. The cases below were each run once on that
copy, against the default walk, which takes 11,596 iterations there.

- With trtol 1e6, so that the truncation error rejects no step, the
  walk stops at the same point. The stop is a Newton failure, not the
  step control.
- With the D0 edge 0.5 ns later, the stop moves with it, to 11.1005 us.
  It is at the first time point after the edge, and it stays at every
  smaller step down to 6e-20 s.
- None of these moved it: gmin 1e-15, abstol 1e-13, vntol 1e-7, reltol
  2e-3 or 5e-4, chgtol 1e-16, itl4 of 5 or 200, pivtol 1e-13, a 1 TOhm
  shunt on every node (rshunt; it then stops at 9.3 us), and 2 fF on
  the filter's inner node or on the master node F0.
- Code edges with no corner (a tanh of 1 ns, so no breakpoints) stop the
  default walk too, in samples 6 and 17, at the 15 to 16 and 31 to 32
  carries. With 10 fF added on one group of nets at a time (the top
  level's nets, the master's inner nodes, the drivers' inner nodes, the
  filters' inner nodes, the array's inner nets) it still stops. With
  10 fF from every node to ground (ngspice's cshunt) it runs, in 7,389
  iterations; with 1 fF it stops.

No one net is the cause. The message names xdut.xbias.f0 because the
convergence test reads the nodes in order and reports the first one that
has not settled, and F0 comes straight after VDD. Once a step fails,
every smaller step from that point fails too. A little charge on every
node keeps the first Newton step at an edge from failing.

A capacitor changes no settled value, and the walk reads only the
current 295 ns after each edge, so the walk now puts 10 fF from every
node to ground and takes trtol 40 and 50 ns steps. The low range of
sample 6 then runs in 5,584 iterations, and its codes are within
0.0006 LSB of the default walk (2 fF: 4,909 iterations and 0.0005 LSB;
10 fF and 100 ns steps: 5,318 iterations and 0.0010 LSB). The dynamic
benches (settle, supply step, range step) do not take the shunt. The
model bench walks the transistors with this deck and so takes it too.

All 90 samples were then run with it, one corner at a time
(``signoff sim signoff/komid.toml linearity --corner C -j 8`` for
slow_cold, fast_hot and tt). All 90 ran to the end. Against the same
samples in the CI run of commit 9b33ae0, no code moved by more than
0.0008 LSB (slow_cold sample 1, low-range code 32). A run took 57 s to
102 s with eight at once, against 132 s to 190 s in that CI run. The worst DNL
went from 0.1521 to 0.1516 LSB (slow_cold sample 6, low range).
The whole of CI (``.ci/run`` on a fresh clone of commit 211971a, with an
empty HOME, 8 cores) then took 10 min 48 s, of which the 15 rows of
signoff/komid.toml took 482 s, and all three configurations gave
SIGNOFF PASS.

Two other routes were run and not taken. The trapezoidal rule with 50 ns
steps ran four samples (6 and 17 at slow_cold, 16 at fast_hot, 1 at tt)
in 14,065 to 14,711 iterations for both ranges, against 22,655 to
23,823 for the default walk, but it stopped at 14.4 us in fast_hot
sample 16 once the dummies were dropped, as below. A copy of the
extracted array without the 108 dummies whose four terminals are all on
VDD ran 21 % faster. Dropping them changes every mismatch draw, because
each device draws in netlist order, so the samples would no longer be
those of the records. It is not done.

3. Layout
=========

3.1 Unit array
--------------

The array is drawn by layout/komid_array.tcl in Magic from the kit's
sg13_hv_pmos generator, with the placement map in spice/komid_map.tcl
shared with the netlist script. It measures 230.28 um by 64.78 um
(14,918 um2), with a full ring of 52 dummy slices, an n-well tap strip
in each row and a substrate tie ring to VSS. The faults met on the way
were these:

- The generator's parameters must be passed as separate key and value
  arguments, not as one list.
- The tied cascode dummies' upper gate contact left a lone metal-1 pad
  under the minimum area (M1.d), so tied cascodes keep only the lower
  contact.
- The VCP via stack sat on the cascode gate via, and its metal-2 pad
  came 0.15 um from the drain's metal 2 (M2.b). The stack was moved
  0.25 um up.
- The first extracted supply step read 1.41 LSB (note 1.4).

3.2 Steering switches
---------------------

The switches are drawn by layout/komid_steer.tcl in Magic from the
kit's sg13_hv_pmos generator, and the drawing helpers of both layout
scripts are kept in layout/draw.tcl. The block measures 27.28 um by
10.80 um (294.62 um2). The six pairs sit in one row with bit 0 on the
left and every diffusion starting at the same height. In each pair the
two devices face each other across their shared source C_b, which is
joined on metal 2 and brought to the top edge. The drains run up in
metal 1 to the IOUT and DUMP tracks on metal 3, and the gates run down
in metal 2 across the n-well tap strip to the bottom edge. Bit 5 has its
source in the middle of its two fingers, which puts 7.4 um2 of junction
on C5 and IOUT together against 8.9 um2 with the drain in the middle.

DRC and LVS passed on the first drawing, and no layout fault had to be
mended. The following points were met on the way:

- Moving the helpers out of layout/komid_array.tcl left the array's GDS
  unchanged. A KLayout XOR of the GDS before and after the move is
  empty on every layer, the labels and cells are the same, and
  ``signoff extract signoff/komid_array.toml komid_array`` writes the
  same netlist.
- The gate via is placed 0.53 um below the gate contact on a metal-1
  strip. On the contact itself its pad would come about 0.1 um from the
  source and drain stripes of the 0.32 um devices, against 0.18 um of
  metal-1 spacing.
- The block holds no substrate tie because it has no VSS port. The
  extraction names the substrate untied_substrate, and signoff ties it
  to ground, where the array's substrate ring holds it on the chip.
- The layout plot at the array's 1600 by 500 pixels took 110 kB, so
  layout/plot.py takes the image size, and the switches are plotted at
  1000 by 420 pixels.

The extraction (``signoff extract signoff/komid_steer.toml
komid_steer``) holds 28.6 fF of wiring. The following table gives the
nets that carry output current. IOUT also holds 3.5 fF to DUMP, which is
VSS at the top level. The 3.4 fF from IOUT and the bit nets to VDD
carries 10 nA (0.01 LSB of the low range) during a 3 V/us supply step,
and the supply-step row moved by 0.0002 LSB (last table).

==============  ========  ============
Net             Total     To VDD
==============  ========  ============
IOUT            10.06 fF  1.44 fF
C0 to C4        1.62 fF   0.25 to 0.43 fF
C5              2.82 fF   0.07 fF
==============  ========  ============

The block's row holds the largest source-to-drain drop of an on switch
to 0.3 V in the high range at code 63 with IOUT held at 1.5 V. The
following table gives the figures of ``signoff sim
signoff/komid_steer.toml steer --corner tt,slow_cold,fast_hot -j 2``.
Bits 4 and 5 drop the same, because bit 5 is two fingers of bit 4's
device at twice its current.

==========  =========  ==========  =========
Corner      Bit 0      Bits 4, 5   Output
==========  =========  ==========  =========
tt          0.248 V    0.283 V     254.2 uA
slow_cold   0.242 V    0.278 V     253.6 uA
fast_hot    0.259 V    0.287 V     254.8 uA
==========  =========  ==========  =========

Every bench of signoff/komid.toml now simulates the extracted switches.
The following table gives the worst figure over tt, slow_cold and
fast_hot from ``signoff sim signoff/komid.toml BENCH --corner
tt,slow_cold,fast_hot -j 2``, with the switches from their schematic
(commit fbe6ae5) and from their extraction.

==============================  ==========  ==========
Figure                          Schematic   Extracted
==============================  ==========  ==========
settle.t_settle_ns              12.764      12.962
supply_step.peak_lsb            0.7931      0.7933
function.worst_error_lsb        0.006679    0.006679
compliance.fs_change_lsb        0.000588    0.000588
==============================  ==========  ==========

4. Model
========

4.1 IREF pin of the model
-------------------------

The first model run at tt read 0.22 LSB against the 0.1 LSB of the
model row, growing with the code to 0.21 LSB at code 63 of the low
range and 0.22 LSB of the high range (``signoff sim signoff/komid.toml
model --corner tt``). Every code was 0.35 % high, so the fault was in
the reference and not in the array. The model had taken the pin's
voltage at 10 uA from benches/array.sp, while the bench driver passed
it as the voltage at zero current, so the model's pin stood about
0.7 V above the transistors' pin. The bench reference's 20 MOhm then
drew 34 nA more out of the model's pin. The pin is now one equation,
a voltage below VDD behind the input resistance, and the bench takes
both from two operating points 1 uA apart at code 0. The same run then
read 0.013 LSB at tt, 0.0097 LSB at slow_cold and 0.019 LSB at fast_hot
(``signoff sim signoff/komid.toml model --corner
tt,slow_cold,fast_hot``, extracted array, commit 58b8e10). What is left
is the low range's output resistance, which the model takes from a 0 V
to 1.5 V span while the low range's full scale sits at 0.32 V.

4.2 Output-resistance fault
---------------------------

The model takes the high range's output resistance at code 63 from the
array's block run, and the row model_rout_high holds it to 0.75 MOhm
(0.5 LSB of 4 uA over 1.5 V). A planted fault on the cascode gate line
was tried first in four forms, each on the block run of
signoff/komid_array.toml (``signoff sim signoff/komid_array.toml array
--samples 0``, extracted array). The following table gives rout_mohm_high
and the unit current of the high range.

========================================  =========  ==========  ========
Slip at the top level                     Corner     Rout        Unit
========================================  =========  ==========  ========
none                                      tt         15.3 MOhm   4.03 uA
VCP filter fed from VBPM, not IREF        tt         4.37 MOhm   3.28 uA
VBP and VCP swapped at the array          tt         1.67 MOhm   6.24 uA
VBP and VCP swapped at the array          slow_cold  1.58 MOhm   6.25 uA
VBP and VCP swapped at the array          fast_hot   1.69 MOhm   5.97 uA
array's VBP port tied to VSS              tt         0.042 MOhm  30.6 uA
========================================  =========  ==========  ========

With the cascode gate line tied to VSS (note 1.5) or to the mirror
line, one of the two devices of each slice stays in saturation, and the
4 um source device alone gives more than 1.5 MOhm at full scale. No
tie-off of the cascode gate line fails the row, so the planted fault
fault_array_vbp_to_vss ties off the mirror gate port of the array
instead. The source devices are then driven fully on, and the 0.5 um
cascodes alone set the current. It reads 0.042 MOhm, and the model row
reads 732 LSB with it (``signoff sim signoff/komid.toml model --corner
tt`` on a patched copy).
