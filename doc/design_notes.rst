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
0.45 LSB to spare (0.54 LSB at tt). A RANGE-driven PMOS that shorts part
of R_f in the high range is the planned fix and is not built.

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
