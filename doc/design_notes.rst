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
attempt on the row. The second, third and fourth follow in notes 1.6,
1.7 and 1.10, and the fifth, which meets the row, in note 1.13.

1.3 Supply step, dominant path
------------------------------

The supply step was read on the extracted array and switches by
rerunning the slow_cold deck of ``signoff sim signoff/komid.toml
supply_step --corner slow_cold`` in a copy of its run folder with the
IREF pin, VBPM, VBP, VCP and the bit nets saved. The array's
transconductance is taken from the settled state after the step,
0.676 uA of output for each millivolt more of VDD - VBP. The settled
shift is the reference's 20 MOhm: the IREF pin follows VDD by 0.299 V,
so 15 nA more is drawn out of it, which the DAC copies as 0.094 uA. The
following table splits the rising-edge peak at three states of the
design. The first is commit e22802b, the second the new array layout
alone (commit f7900ba, note 1.4) and the third the filter changes of
notes 1.11 and 1.13 on that layout (commit 1dffb3b).

===============================  ===========  ===========  ===========
Part                             e22802b      f7900ba      1dffb3b
===============================  ===========  ===========  ===========
Peak, LSB of the low range       0.801        0.508        0.465
Time of the peak                 2.100 us     2.145 us     2.155 us
VDD - VBPM at the edge's end     1.627 mV     1.48 mV      1.47 mV
VDD - VBP at the peak            1.038 mV     0.767 mV     0.701 mV
Gate path at the peak            0.702 uA     0.519 uA     0.474 uA
Of it, through the 20 MOhm       0.094 uA     0.094 uA     0.095 uA
Bit nets and cascodes            +0.106 uA    -0.006 uA    -0.005 uA
===============================  ===========  ===========  ===========

The output follows 0.676 uA/mV times VDD - VBP to within 0.04 uA over
the whole run, so the gate drive of the array sets the disturbance.
During the 100 ns edge the current out of the IREF pin rises by the
charge of the pin's 60 fF and of the other capacitance from the master's
nodes to VSS, and the master's VSG rises with it. The filter passes part
of that to VBP, which goes on falling behind VDD for 45 to 55 ns after
the edge, where the output peaks. The excess over the settled level
then halves in about 0.43 us, the recovery of the filtered line. The
falling edge is the mirror image (0.463 LSB below the settled level at
1dffb3b). The bit nets rise 67 mV with the 0.3 V step and now take more
charge to VSS than they receive from VDD, so their share has changed
sign. Path 1 of the budget is the dominant one, and path 3 is now
negligible.

1.4 Supply step, capacitance of the extracted array
---------------------------------------------------

The first drawn array gave 1.41 LSB because the VSS shield ran over the
source gates and C5's track ran beside VDD. Stopping the shield short of
the gates, widening the column pitch from 9 to 12.5 um and placing a
metal-3 VSS strip under each VDD line brought the row to 0.77 LSB at tt,
0.80 LSB at slow_cold and 0.73 LSB at fast_hot (commit e22802b). Single
capacitances removed from that extraction one at a time showed where
the rest came from. The 18 fF from VBP to VSS (13 fF inside the array,
near the metal-3 VSS plate at the VBP track ends and at the shield's
edge by the source gates, and 5 fF of the top level's estimate) cost
0.012 LSB a femtofarad, and the bit nets' 108 fF to VDD wiring about
0.11 LSB, while the bit nets' 230 fF to the VSS shield held the peak
down.

The column was drawn again (layout/komid_array.tcl, commits 29eb2d4 to
f7900ba). VBP runs between two VDD lines over a metal-3 VDD plate, with
VDD straps in metal 5 and top metal 1 above it, so every side of the
line faces VDD. The six bit tracks sit over the VSS shield between two
metal-4 VSS guards, and a VDD line separates VCP from the left guard,
because VCP next to VSS also costs, about 0.0026 LSB a femtofarad at
slow_cold, a fifth of VBP's figure. At the bottom edge the VBP bus sits
inside the VCP bus with metal-3 VDD under both. The following table
gives the gate lines' capacitance before and after, in fF
(``signoff extract signoff/komid_array.toml komid_array``).

=====================  ========  ========
Pair                   e22802b   f7900ba
=====================  ========  ========
VBP to VSS             12.97     2.01
VCP to VSS             6.76      3.49
VBP to VDD             440.1     896.3
VCP to VDD             188.0     313.9
VBP to the bit nets    3.83      2.45
=====================  ========  ========

The bit nets' capacitance to nodes that follow VDD (VDD, VBP, VCP and
the cascode source nodes) is given in the next table, in fF.

=====  ==============  ==============  ==============
Bit    Follows VDD     To VDD alone    To VSS
=====  ==============  ==============  ==============
C0     8.24 / 4.37     6.73 / 3.67     11.1 / 17.8
C1     13.26 / 3.68    11.87 / 2.56    10.8 / 26.4
C2     12.97 / 5.24    10.99 / 3.37    21.1 / 32.4
C3     25.29 / 12.82   20.38 / 8.57    40.5 / 57.7
C4     29.33 / 21.49   21.09 / 13.78   54.3 / 65.2
C5     54.35 / 45.24   36.83 / 29.04   92.0 / 103.7
Sum    143.4 / 92.8    107.9 / 61.0    229.7 / 303.1
=====  ==============  ==============  ==============

Two items stay above the budget of section 7.1 of the architecture,
which asks for at most 5 fF from VBP to VSS in all and at most 50 fF
from the bit nets to VDD-following wiring. VBP keeps 2.0 fF to VSS
inside the array, 7.0 fF with the top level's 5 fF estimate, and did
not move when the bus ends were shielded in scratch copies, so it is
taken to be the gate poly of the devices, which was not checked
further. The bit nets keep 92.8 fF, most of it the cascode drains'
metal 1 and the metal-2 drain straps over the n-well, which Magic
counts as VDD. Moving them would need another floor plan. The row
moved as follows (``signoff sim signoff/komid.toml supply_step --corner
tt,slow_cold,fast_hot -j 2``).

==========  ========  ========
Corner      e22802b   f7900ba
==========  ========  ========
tt          0.776     0.493
slow_cold   0.801     0.508
fast_hot    0.727     0.464
==========  ========  ========

The new layout puts 456 fF more on VBP and 126 fF more on VCP, all of it
to VDD, which slowed the range change at fast_hot from 2.027 us to
2.102 us (``signoff sim signoff/komid.toml range_step --corner
tt,slow_cold,fast_hot -j 2``). Note 1.13 takes that back.

1.5 Cascode tie-off fault not caught by the compliance row
----------------------------------------------------------

A planted fault that ties the array's cascode gates to VSS at the top
level leaves each slice as its 4 um source device alone. The compliance
row then reads 0.019, 0.015 and 0.023 LSB at tt, slow_cold and fast_hot
(``signoff sim signoff/komid.toml compliance``, extracted array), well
inside 0.5 LSB. Tying them to IOUT reads 0.34 LSB at slow_cold. No tie-off
that keeps the DAC sourcing its current fails the row, because the long
source device already holds the output within it. The design is not
weakened to make such a fault visible. The planted fault
fault_cascode_gate is held by the model's output-resistance row instead
(note 4.2).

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
Crossings Record, section 3.1). The operating point at ff, 125 C with wcs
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
Crossings Record, section 3.1). Note 1.12 widens the window further.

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

1.11 Supply step, gate capacitance of the filters' series PMOS
--------------------------------------------------------------

With the VBP line clear of VSS (note 1.4) the new layout left the supply
step at 0.508 LSB at slow_cold, above the project row supply_step_half
(0.5 LSB, half the specification's limit). What remains is path 1, the
current drawn from the master by capacitance from its nodes to VSS.
Moving single wire-load estimates of spice/komid_top.spice from VSS to
VDD in scratch copies of commit a4f88d5 (the old layout, 0.801 LSB at
slow_cold) measured their weight. The 20 fF of the route from the
master to the filters (XWBPM) is worth 0.097 LSB, the 5 fF from the
filter to the array (XWBP) 0.065 LSB and the 10 fF of the IREF route
(XWREF) 0.021 LSB (``signoff sim signoff/komid.toml supply_step --corner
slow_cold`` on each copy). The drawn top level must therefore run VBPM
as well as VBP and VCP over VDD. The estimates were left as they are.

The series PMOS of each filter has its gate at VSS, so its gate
capacitance hangs between the master's node and VSS. At 2u/1u it was
2 um2 of gate. A 1u/0.5u device has the same W/L, so the same
resistance, and a quarter of the gate. With it in the VBP filter alone
the supply step read 0.465 LSB at slow_cold and 0.438 LSB at fast_hot,
and in both filters, with the range switch of note 1.12, 0.458 LSB and
0.426 LSB (scratch copies of commit 6c59b38, ``signoff sim
signoff/komid.toml supply_step range_step --corner slow_cold,fast_hot``).
The range change moved by less than 3 ns. Both filters now take
1u/0.5u.

1.12 Master cascode margin at three sigma
-----------------------------------------

The switched master cascodes kept 11 mV of drain margin at ff, 125 C
and 3.0 V with wcs resistors (note 1.8), about two sigma of the 5 mV
spread that mismatch gives them. The range switch's drop is taken from
that margin, and note 1.9 widened the switch from 2u to 6u for 20 mV at
a cost of 0.04 LSB of supply step, because the switch's gate is at VSS
in the low range. Narrower steps were run on the master's margin deck
(``signoff sim crossings/komid_crossings.toml master --corner
ss_bcs_hot,ff_wcs_hot,fast_hot_wcs_res --schematic``) and on the supply
step at slow_cold, in scratch copies of commit 02d0587 (old layout).
The following table gives the least switched-cascode margin, the least
source-device margin (its target is 0.1 V) and the supply step.

=======================  ===============  ===============  ==========
Range switch and R_b     Switched         Source devices   Supply step
                         cascodes         (ss_bcs_hot)     slow_cold
                         (ff_wcs_hot)
=======================  ===============  ===============  ==========
2u/0.4u, 91 um           11.5 mV          0.108 V          0.801 LSB
2u/0.4u, 89 um           19.5 mV          0.101 V
3u/0.4u, 91 um           19.5 mV          0.108 V          0.809 LSB
4u/0.4u, 92 um           19.6 mV          0.111 V          0.817 LSB
6u/0.4u, 93 um           19.8 mV          0.115 V          0.833 LSB
=======================  ===============  ===============  ==========

A shorter R_b alone moves the window towards the cascodes but takes the
source devices to 1.5 mV over their target. The range switch is now
3u/0.4u with R_b kept at 91 um, which widens the window by 8 mV for
0.008 LSB of supply step. Thirty mismatch samples of that design at
ss_bcs_hot and ff_wcs_hot (``signoff sim crossings/komid_crossings.toml
master --corner ss_bcs_hot,ff_wcs_hot --schematic --samples 30 -j 2``)
spread the switched cascodes' margin with a sigma of 5.1 mV, so 19.5 mV
is 3.8 sigma, and the least of the 30 samples keeps 9.2 mV. The
crossings record gives the margins of the final design.

1.13 Range change, fifth attempt: capacitor traded for resistor
---------------------------------------------------------------

The range change is slow from low to high, where the bypass puts the VBP
filter's capacitor on VBPM and the master's own 1/gm sets the time
constant, and slower from high to low the longer the filter's low-range
time constant. The supply step, judged in the low range, depends on the
low-range time constant and on the capacitance from VBP to VSS against
the capacitor. Once the new layout had taken VBP's capacitance to VSS
away (note 1.4), a smaller capacitor with more rppd kept the low-range
time constant and the supply step, while the high range settled sooner.
Note 1.10 had cut the capacitor alone and paid 0.05 LSB. The following
table gives the trade with the series PMOS and range switch of notes
1.11 and 1.12, in scratch copies of commit 6c59b38 (``signoff sim
signoff/komid.toml supply_step range_step --corner
tt,slow_cold,fast_hot``).

===================  =========  =========  =========  =========  =========  =========
VBP capacitor and    Supply     Supply     Supply     Range      Range      Range
rppd length          tt         slow_cold  fast_hot   tt         slow_cold  fast_hot
===================  =========  =========  =========  =========  =========  =========
58 um, 10 um         0.448      0.458      0.426      1.886      1.796      2.099
52 um, 16 um         0.448      0.459      0.426      1.788      1.839      1.993
48 um, 20 um         0.450      0.463      0.428      1.771      1.866      1.928
46 um, 22 um         0.451      0.465      0.428      1.782      1.877      1.898
===================  =========  =========  =========  =========  =========  =========

The supply step is in LSB and the range change in us. The VBP filter
now takes 46 um square with 22 um of rppd, which leaves the slowest
direction of each corner 0.10 us inside the stretch row, and the low
to high and the high to low directions of fast_hot and slow_cold close
to each other. The whole set of rows but the linearity then read as
follows at commit 1dffb3b (``signoff sim signoff/komid.toml function
compliance headroom settle supply_step startup supply range_step model
--corner tt,slow_cold,fast_hot -j 6``): supply step 0.451, 0.465 and
0.428 LSB at tt, slow_cold and fast_hot, range change 1.782, 1.877 and
1.898 us, settle 11.7, 13.2 and 10.8 ns, function 0.0029, 0.0017 and
0.0068 LSB, and every other row met. The stretch row is met at every
corner, and its pending row is removed. The 46 um capacitor takes
1,250 um2 less area than 58 um.

1.14 Output compliance voltage
------------------------------

The compliance row of the specification holds the high-range full scale
over 0 V to 1.5 V of output, which says little about how close to VDD
the output may go. Sensor front ends print the compliance voltage
instead, which is VDD less the highest output voltage at which the
full-scale current holds. The bench benches/headroom.sp sweeps the
forced output from 0 V to VDD in 5 mV steps at code 63 of the high
range and finds the first point where the current leaves a band of
0.5 LSB (0.5 x 0.4 x IREF, IREF measured out of the pin) about its value
at 0 V. The edge is interpolated linearly between that point and the one
before. If the current never leaves the band, the deck stops with an
error and prints no figure, because the figure would then mean nothing.

The row compliance_voltage holds the figure to 0.65 V. The best
excitation current sources read for comparison give AVDD - 0.65 V at
210 uA, and others 0.9 V and 1.1 V, so KOMID is held to the best of them
at its own 252 uA. The following table gives the figures at commit
1dffb3b (the run of note 1.13). The slices column is VDD less the bit-5
net C5 at the edge, and the switch column is the drop of the bit-5
switch there.

==========  ========  ==========  ==========  ==========  ==========  ==========
Corner      VDD       Edge        Current     Slices      Switch      Compliance
==========  ========  ==========  ==========  ==========  ==========  ==========
tt          3.3 V     2.886 V     252.26 uA   0.346 V     0.068 V     0.414 V
slow_cold   3.0 V     2.617 V     251.72 uA   0.302 V     0.081 V     0.383 V
fast_hot    3.6 V     3.117 V     252.84 uA   0.419 V     0.063 V     0.483 V
==========  ========  ==========  ==========  ==========  ==========  ==========

At slow_cold and 3.0 V the current moves by -0.0004 LSB at 1.5 V,
-0.039 LSB at 2.4 V and -0.37 LSB at 2.6 V, and then falls by about
0.1 LSB for each further 5 mV. One corner runs in 7 s to 9 s. The
switches' block row (note 3.2) holds their share of this figure.

1.15 Start-up into a transistor sink
------------------------------------

The power-up of benches/function.sp uses the ideal 10 uA sink of the
bench reference, which forces its current whatever the pin voltage. It
pulls the IREF pin to -1.27 V while VDD is low, and with it the n-well
of the VCP filter's series PMOS, which is tied to IREF. A real sink
cannot do that, so the start-up bench benches/startup.sp powers the DAC
up into a transistor sink (komid_sink in benches/komid_fixture.spice).

The sink is a wide-swing NMOS cascode mirror of sg13_hv devices (8u/4u
mirror, 4u/1u cascode) in which 0.5u x 120u of rppd sets the cascode
gate above the mirror gate. Its 10 uA input is a behavioural source from
VDD whose current falls to zero as VDD falls to the mirror's input node
(10 uA x tanh of the headroom over 0.1 V), which stands for a reference
cell's PMOS output. Nothing flows while VDD is at 0 V. The n-wells that
are not tied to VDD are those of the two filters' series and bypass
PMOS, tied to IN, which is VBPM for the VBP filter and the IREF pin for
the VCP filter. Every other PMOS body and every rppd well is on VDD.

The bench first checks a copy of the sink on a steady supply from 1.1 V
to 2.5 V at the pin. Its output resistance is at least 209, 211 and
160 MOhm at tt, slow_cold and fast_hot and its capacitance 4.7 fF, inside
the datasheet's conditions of use for the reference (at least 20 MOhm
and at most 50 fF). VDD then ramps from 0 V to the corner's supply in
10 us with code 63 on the pins and the bench load, once with RANGE high
and once low, for 32 us each with a 50 ns maximum step. The start-up
time runs from VDD at 3.0 V to the last exit from 0.5 LSB of the final
current, and is zero when the output has settled before. The rows
startup_high and startup_low hold it to 20 us, twice the ramp, and the
rows startup_iref_well and startup_vbpm_well hold the lowest voltage of
the IREF pin and of VBPM over both power-ups to -0.3 V, since a well
more than about 0.3 V below VSS forward-biases to the substrate at
125 C, which the models do not show.

At commit 1dffb3b (the run of note 1.13) the output is within 0.5 LSB
of its final current before VDD reaches 3.0 V at every corner, at VDD
of 2.38 V, 2.59 V and 2.19 V (tt, slow_cold, fast_hot) in the high
range and within 0.02 V of that in the low range, so both start-up
rows read 0 us. With a 10 us ramp they guard only against a start-up
that fails or hangs. The lowest IREF pin and VBPM voltages are 21 uV to
35 uV above VSS. VCP rises at most 0.29, 0.38 and 0.15 V above the IREF
pin during the ramp, the forward bias of the VCP filter's drain
junctions on their well, which passes no current of note. A run takes
15 s to 20 s.

The waveforms of VDD, the IREF pin, VBPM, VBP, VCP and IOUT were read
at slow_cold and fast_hot. The pin, VBPM, VBP and VCP first follow VDD
up together. The sink's input passes 0.5 uA once VDD reaches 0.79 V at
slow_cold and 0.54 V at fast_hot, and then draws more than the master
can pass at that supply, so the pin falls while VDD rises, by up to
0.53 V at slow_cold in the high range. VBP and VCP fall less, because
the filter capacitors hold them. Once the master carries the full
10 uA the nodes climb with VDD at a fixed distance below it. While VDD
still rises at 0.3 V/us the output reads 0.25 to 0.33 LSB high, the
charge through the capacitance from the gate lines and bit nets to VDD,
and that excess decays within about 1 us after the ramp ends. With the
ideal sink put back in a copy of the slow_cold run folder, the same
bench reads -1.29 V at the IREF pin and -0.86 V on VBPM, so both well
rows would fail with it. No circuit change was needed.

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

2.11 Array bench from operating points
--------------------------------------

The array's block bench read every figure from a transient, 250 ns
after a code or output step. The filtered gate lines recover from such
a step with a time constant of about 0.35 to 0.5 us, so each figure
carried part of that recovery. The output resistance at code 63 read
14.9, 17.5 and 11.9 MOhm at tt, slow_cold and fast_hot in the high
range (``signoff sim signoff/komid.toml model --corner
tt,slow_cold,fast_hot -j 2``, commit e22802b). The same fast_hot deck
without mismatch read 58 MOhm after 1 us, 375 MOhm after 3 us and
395 MOhm after 6 us, and the compliance row implied 540 to 940 MOhm.
The bit errors without mismatch grew with the weight of the bit, to
0.0011 LSB for bit 5, because code 63 was read while the lines still
recovered from the step from code 32.

The bench now takes every figure from operating points. Each range
solves eleven of them: code 0 and code 63 with the output held at
1.0 V, code 63 again at 0 V and at 1.5 V, each bit alone at 1.0 V, and
code 0 with 1 uA more drawn out of the IREF pin. The output resistance
is the chord from 0 V to 1.5 V at code 63, the compliance range. It is
not linear over that range: in the high range at tt it is 2385 MOhm
from 0 V to 1.0 V and 334 MOhm from 1.0 V to 1.5 V. An operating point
that Newton, gmin stepping and source stepping all miss is otherwise
solved by a hidden transient and returned as DC, so the deck turns that
fallback off (``optran 1 1 1 0 1u 0``). A failed operating point still
opens a new plot with empty vectors, so the run stops unless all eleven
points hold one value, and every figure reads the plot of its own point.

The following table gives the figures without mismatch (``signoff sim
signoff/komid_array.toml array --corner tt,slow_cold,fast_hot
--samples 0 -j 2``, commit 81980c4, 37 s on two cores).

==============================  ==========  ==========  ==========
Figure                          tt          slow_cold   fast_hot
==============================  ==========  ==========  ==========
rout_mohm_high                  782.19      985.32      389.45
rout_mohm_low                   3795.9      4781.3      2166.9
unit_ua_high                    4.0362      4.0276      4.0455
unit_ua_low                     1.0101      1.0078      1.0126
bit_error_lsb                   0.0000083   0.0000069   0.0000145
==============================  ==========  ==========  ==========

With 30 mismatch samples at each corner rout_mohm_high spans 766.6 to
794.1 MOhm at tt, 969.5 to 1000.1 MOhm at slow_cold and 376.6 to
396.0 MOhm at fast_hot, and the worst bit error is 0.0760 LSB at
slow_cold, against 0.077 LSB from the transient bench (``signoff sim
signoff/komid_array.toml array --corner tt,slow_cold,fast_hot -j 2``,
commit 81980c4).

2.12 Crossings run taken for failed by a missed row
---------------------------------------------------

Once the crossings configuration included signoff/komid.toml, the run
of ``make crossings`` at commit b34ff11 stopped with "weak_reference:
signoff sim ended with status 1". ``signoff sim`` also ends with
status 1 when a row is missed, and supply_step_half is missed with the
2 MOhm reference. crossings/run.tcl now records a run that ends with
status 1 and prints a missed row as a miss in its table, and any other
non-zero end as a failed run. The run of commit 57755de then completed
with that one row missed.

2.13 Python venv rebuilt on every make
--------------------------------------

The first Makefile rule for the venv under build/ had the venv's python
as its target. That file is a link to the host's python, whose date make
reads, so the target always looked older than requirements.txt and each
make of transfer, test or yield deleted and rebuilt the venv, once while
``make yield`` was using it. A file written after the install now stands
for the venv, and a second ``make test`` on a fresh clone runs no install.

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
- The first metal-4 VSS guards beside the bit tracks put 55 fF on VCP,
  which cost 0.12 LSB of supply step, so a VDD line now separates them.
- The narrowed VCP track first came too close to the VDD line's via
  stacks (M4.b) and was made 0.1 um narrower.

The column of the second drawing is described in note 1.4. Its metal-4
tracks are listed in the following table, in um from the column's left
edge.

================  ==============  =========================================
Track             Span            Net and purpose
================  ==============  =========================================
VCP               0.50 to 1.40    cascode gate line
VDD               1.75 to 2.05    keeps VCP off the VSS guard (metal 3 too)
VSS guard         2.40 to 2.70    tied to the shield at every row
bits              3.05 to 6.00    six 0.2 um tracks at 0.55 um pitch
VSS guard         6.35 to 6.60    tied to the shield at every row
VDD               6.95 to 7.45    via arrays to the plate and the strap
VBP               9.60 to 11.40   mirror gate line
VDD               11.80 to 12.30  via arrays to the plate and the strap
================  ==============  =========================================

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

The block's row first held the drop of an on switch at 1.5 V of output
to 0.3 V, which read 0.278 to 0.287 V. That figure is set by the
switch's gate-source voltage less 1.5 V, largest at fast_hot and 3.6 V,
and it stood for a budget rather than a limit. The row switch_share now
holds the switches' own share of the compliance voltage (note 1.14).
With code 63 of the high range and the output held at VDD - 0.65 V, the
limit of compliance_voltage, the largest source-to-drain drop of an on
switch must stay within 0.15 V. At the compliance edge the array's
slices take up to 0.42 V at fast_hot, which leaves 0.23 V for the
switches, and the limit keeps 0.08 V of that for the slices. The
following table gives the figures of ``signoff sim
signoff/komid_steer.toml steer --corner tt,slow_cold,fast_hot -j 2`` at
commit 1c4f0d0. Bits 4 and 5 drop the same, because bit 5 is two fingers
of bit 4's device at twice its current.

==========  ==========  =========  ==========  =========
Corner      Output      Bit 0      Bits 4, 5   Current
==========  ==========  =========  ==========  =========
tt          2.65 V      0.063 V    0.077 V     254.2 uA
slow_cold   2.35 V      0.073 V    0.093 V     253.7 uA
fast_hot    2.95 V      0.060 V    0.069 V     254.6 uA
==========  ==========  =========  ==========  =========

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

3.3 VDD drop in the array
-------------------------

VDD entered the first array at one end of a 0.4 um metal-5 bus, and
capacitance-only extraction never sees its resistance. VDD now enters on
a top-metal-1 bus 7 um wide along the bottom edge, labelled VDD at both
ends. A 4.65 um top-metal-1 strap over each column's VBP line feeds the
metal-5 strap below it, via arrays along the column's two VDD lines tie
the metal-5 strap, the metal-4 lines and the metal-3 plate together, and
the plate reaches every tap strip through seven stacks a row. No VDD
metal runs over the bit tracks, where it would add capacitance from the
bit nets to VDD.

The drop was checked once with wire resistance, outside CI, by

    signoff sim crossings/komid_array_rc.toml vdd_drop --corner tt

which extracts the array with parasitics = "rc" and runs
crossings/vdd_drop.sp. The deck drives VBP for 63 uA and for 252 uA in
the array (every bit on, the bit nets held at 1.0 V, VCP at VDD -
1.8 V), and crossings/vdd_drop.tcl reads the lowest piece of the VDD
net against the pin. Magic makes the label at the right end the port
and the left end an inner node, so the figure is for a feed from one end
and is an upper bound. The same configuration was run on a scratch copy
of commit e22802b. The figures are given in the following table.

==========================  ===================  ==================
Figure (tt, 3.3 V)          e22802b              f7900ba
==========================  ===================  ==================
Worst drop, high range      1.072 mV             0.049 mV
Worst drop, low range       0.268 mV             0.012 mV
More gate drive for 252 uA  1.074 mV             0.051 mV
==========================  ===================  ==================

The last row compares the VBP that the resistive and the
capacitance-only netlists need for 252 uA in the same deck. At the
array's 1.275 uA/mV the old drop cost -0.54 % of the high range's full
scale, and moved the range ratio by about as much, and the new one
-0.03 %.

3.4 Bias master
---------------

The bias master is drawn by layout/komid_bias.tcl in Magic from the
kit's sg13_hv_pmos, sg13_hv_nmos and rppd generators. It measures
99.0 um by 29.8 um (2,950 um2) with its lower-left corner at (0, 0).
The twenty master slices are drawn by the same procedures as the
array's slices, which now sit at the end of layout/draw.tcl, so they
have the array's devices (source 4u/4u, cascode 1u/0.5u), its
12.5 um by 6.0 um pitch and its cascode left of the source. They stand
in four rows of five, with a dummy slice at each end of every row whose
every terminal is on VDD. Moving the slice drawing out of
layout/komid_array.tcl left the array's GDS unchanged, as a KLayout XOR
of the GDS before and after is empty on every layer, and the hunk of
the bit-track fault was regenerated for the new context.

The placement of the fixed slices (F, drains on VBPM) and the switched
slices (S, drains on SW) is given in the following table, top row
first. Every column holds one fixed slice.

=======  ======  ===  ===  ===  ===  ===  ======
Row      Dummy   1    2    3    4    5    Dummy
=======  ======  ===  ===  ===  ===  ===  ======
3        D       S    S    S    F    S    D
2        D       F    S    F    S    S    D
1        D       S    S    S    S    F    D
0        D       S    F    S    S    S    D
=======  ======  ===  ===  ===  ===  ===  ======

The centroids are taken at the source devices' gate centres, which set
each slice's current. They are given in the following table, in um in
the block's own coordinates.

======================  =======  =======  ==========================
Group                   x        y        Offset from all twenty
======================  =======  =======  ==========================
Block centre            49.50    14.90
All twenty slices       47.60    14.90    0
Five fixed slices       47.60    15.50    0.60 up
Fifteen switched        47.60    14.70    0.20 down
======================  =======  =======  ==========================

The master's centroid lies on the block's horizontal centre line,
1.9 um left of its centre, because the range switch and the buffer
take the right end. The high range is set by the five fixed slices and
the low range by all twenty, so under a linear gradient the range
ratio follows the offset between those two centroids. Any gradient
along x cancels. An exact common centroid of five slices on four rows
would need a sum of row indices of 7.5, so the fixed slices are placed
with a sum of 8 and keep a residual offset of 0.60 um along y. A
gradient along y of g (relative current per um) moves the ratio by a
factor of 1 - 0.6 um x g, which is 0.006 % for a steep gradient of
1 % over 100 um.

Each row carries IREF (the cascode gates) and SW (the switched drains)
on metal 3 and VBPM (the source gates) on metal 2 over the source
gates, and the fixed drains reach VBPM on metal 2. Three metal-4 trunks
join the rows, SW and VBPM in the right dummy column and IREF at the
right end of R_b. Row 2's SW and VBPM tracks run on to the range switch
XRS (3u/0.4u) beside the array. The RANGE buffer's two inverters (NMOS
0.5u/0.45u, PMOS 1u/0.4u) sit below it, with their NMOS over the
substrate 2 um above the VSS rail, whose substrate tie runs the whole
width (LU.b). Every row has an n-tap strip at its foot, the VDD rail
holds an n-tap along the top edge, and a metal-1 strap at the left end
joins them.

R_b is one straight rppd of 0.5 um by 91 um with 'bar 0', placed along
the top of the block inside the VDD n-well. Magic leaves EXTBlock out
of rppd, so it is added over the resistor's pSD as a mask hint
(MASKHINTS_EXTBLOCK) of the resistor cell. LVS reads one rppd of
l = 91 um and w = 0.5 um with its body on VDD, so no series merge is
needed.

The pins are listed in the following table, in um in the block's own
coordinates. Each pin's metal reaches its edge with no other metal of
its layer between, and metals 2 to 5 are clear above the first and last
2 um of both rails.

======  =======  ============  ========================================
Pin     Layer    Edge          Metal at the edge (x1, y1, x2, y2)
======  =======  ============  ========================================
VDD     metal 1  top           0, 28.80, 99.00, 29.80
VSS     metal 1  bottom        0, 0, 99.00, 1.00
VBPM    metal 2  left          0, 25.975, 88.20, 26.265
RANGEB  metal 2  left          0, 1.45, 0.80, 1.85
RANGEB  metal 2  right         98.20, 1.45, 99.00, 1.85
IREF    metal 2  right         94.48, 27.35, 99.00, 27.65
IREF    metal 2  bottom        94.33, 0, 94.63, 1.00
RANGE   metal 2  bottom        92.35, 0, 92.65, 4.80
======  =======  ============  ========================================

RANGEB runs between its two edge pins on a metal-3 track along the
bottom band, so that the IREF and RANGE pins can cross it to the bottom
edge.

The block passes sign-off on its own (``signoff run
signoff/komid_bias.toml -j 2``, SIGNOFF PASS). DRC finds zero errors,
and LVS matches uniquely with 52 devices and 28 nets. The following
points were met on the way:

- The first DRC run found NW.e1 at the ends of the n-tap strips and of
  the rail's n-tap, which kept 0.33 um of n-well beyond them against
  0.62 um. The taps were moved in, and the rail's n-tap now sits in the
  lower part of the rail.
- The fixed drains first reached VBPM on a metal-2 run 0.2 um from the
  drain's own metal 2 (M2.b, 0.21 um). The run is now drawn over the
  drain's metal 2.
- The first extraction put 2.79 fF from VBPM and 2.52 fF from IREF to
  VSS, although every track lies over the VDD n-well. Splitting the
  nets in scratch copies of the GDS showed that it came from the outer
  edge of the top and bottom rows. Magic takes a track's fringe within
  its 8 um side halo to its neighbours, and where an edge row has no
  neighbour, to the substrate. VDD shields on metals 2 and 3 above the
  top row and over the bottom row's tap strip brought the figures to
  0.84 fF and 1.34 fF, and the supply step back to its value on the
  schematic master (last table).

The extraction holds 183.6 fF of wiring. VBPM holds 95.6 fF, of which
79.5 fF is to VDD, 6.1 fF to IREF, 4.4 fF to SW and 0.84 fF to VSS.
IREF holds 39.4 fF, of which 15.6 fF is to SW, 14.4 fF to VDD and
1.34 fF to VSS.

The block's row mirror_ratio holds the high-to-low current ratio of the
master's mirror to the specification's range_ratio limits. The bench
(benches/bias.sp) sinks the bench reference's 10 uA out of the
extracted master and reads eight probe slices of kit devices, sized and
biased as array slices with their drains at 1.5 V, from operating points
with RANGE low and high. Each probe slice is its own instance, so their
mismatch averages as the array's slices' does and the figure is the
master's. The following table gives the figures of ``signoff sim
signoff/komid_bias.toml bias --corner tt,slow_cold,fast_hot -j 2`` (30
mismatch samples at each corner) and, for the probe current without
mismatch, of the same command with ``--samples 0``, which gives the
same figure on the schematic (``--schematic``) to five digits.

==========  ================  ===================  =======
Corner      No mismatch       30 samples           Sigma
==========  ================  ===================  =======
tt          3.9960            3.9677 to 4.0271     0.0129
slow_cold   3.9964            3.9642 to 4.0313     0.0147
fast_hot    3.9954            3.9717 to 4.0219     0.0108
==========  ================  ===================  =======

The first bench read one probe slice, and its own mismatch, which
enters the ratio because its gate overdrive differs between the ranges,
took the worst of 90 samples to 4.0742 against the limit of 4.08
(``signoff run signoff/komid_bias.toml -j 2`` at commit fb80f1f). With
eight probe slices the worst sample lies 0.036 from 4, less than half
of the limit's 0.08.

While the master alone was drawn, signoff/komid.toml simulated it
extracted with the other blocks' schematics. The following table
compares the rows that the master moves, with the
schematic master (commit 07b3a21, whose signoff/komid.toml still
simulated the schematic), with the first drawing (commit 07b3a21 with
the layout key added) and with the shielded drawing (commit 973699f),
from ``signoff sim
signoff/komid.toml linearity --corner tt,slow_cold,fast_hot --samples 0
-j 2``, ``signoff sim signoff/komid.toml supply_step --corner
tt,slow_cold,fast_hot -j 2`` and ``signoff sim signoff/komid.toml
startup --corner slow_cold``. The linearity walk ran without mismatch.

===========================  ==========  ===========  ===========  ===========
Figure                       Corner      Schematic    First        Shielded
===========================  ==========  ===========  ===========  ===========
linearity.range_ratio        tt          3.9959       3.9959       3.9959
linearity.range_ratio        slow_cold   3.9962       3.9962       3.9962
linearity.range_ratio        fast_hot    3.9952       3.9952       3.9952
linearity.dnl_low_lsb        slow_cold   0.00030      0.00030      0.00030
linearity.dnl_high_lsb       slow_cold   0.00060      0.00060      0.00060
supply_step.peak_lsb         tt          0.4511       0.4627       0.4510
supply_step.peak_lsb         slow_cold   0.4648       0.4761       0.4642
supply_step.peak_lsb         fast_hot    0.4284       0.4398       0.4286
startup.t_high_us            slow_cold   0            0            0
startup.t_low_us             slow_cold   0            0            0
startup.iref_min_v           slow_cold   2.06e-5      2.21e-5      2.28e-5
startup.vbpm_min_v           slow_cold   2.86e-5      2.84e-5      2.86e-5
===========================  ==========  ===========  ===========  ===========

The capacitance-only extraction leaves the operating points alone, so
the linearity figures are the same to the printed digits. Removing the
extracted master's capacitors in a scratch copy of the slow_cold
supply-step run showed that the first drawing's 5.3 fF from VBPM and
IREF to VSS cost 0.018 LSB, about 0.0034 LSB a femtofarad, and the
other wiring 0.002 LSB. By the same measure the remaining 2.2 fF is
worth about 0.007 LSB.

3.5 Gate filters
----------------

The VBP filter (komid_filter_bp) and the VCP filter (komid_filter_cp)
are drawn by one Magic script, layout/komid_filter.tcl. It takes each
cell's capacitor side and resistor length from a small table, uses the
kit's sg13_hv_pmos, rppd and cap_cmim generators through
layout/draw.tcl (the resistor and capacitor through a new procedure,
passive, appended to it), and writes
build/layout/komid_filter_bp.gds and build/layout/komid_filter_cp.gds
with one top cell each. Both cells are drawn the same way round and
differ only in their sizes. Every device and size is the schematic's.
The outlines are given in the following table, in um in each cell's
own GDS.

================  ===============  ===============  ==========  ===========
Cell              Lower left       Upper right      Area, um2   Capacitor
================  ===============  ===============  ==========  ===========
komid_filter_bp   (0, 0)           (52.76, 53.96)   2,846.9     46 x 46 um
komid_filter_cp   (0, 0)           (46.76, 47.96)   2,242.6     40 x 40 um
================  ===============  ===============  ==========  ===========


3.5.1 Floor plan
~~~~~~~~~~~~~~~~

A metal-5 VDD plate covers the whole cell between the two rails. It is
the capacitor's bottom plate and reaches 3.08 um past the capacitor on
every side, under a top-metal-1 VDD ring that is held 1.64 um from the
top plate and tied to the plate by TopVia1 arrays. The ring takes the
top plate's edge field, which Magic's extraction otherwise sends to the
substrate (note on the first drawing below). The devices sit under the
plate:

- The series PMOS XMS (1u/0.5u) and the bypass XMB (4u/0.5u) face each
  other at their sources, 0.3 um apart, in an n-well of 3.9 um by
  5.24 um tied to IN by a tap over the shorter XMS. The well's lower
  left corner is 9.19 um from the right edge and 6.38 um from the
  bottom edge.
- The rppd resistor XRF (w = 0.5 um, 'bar 0') runs upwards 3.5 um to
  the left of the IN well, with its MID end level with the XMS drain.
  Its EXTBlock is added by a mask hint on the resistor cell (0.18 um
  round the poly, over the p+ implant).
- A VDD n-well covers the rest of the cell, at least 0.9 um in from
  the cell's edges, with a 2 um clear hole round the IN well. The resistor lies
  over it, and so do the MID and OUT wires except where they cross the
  hole. It is tapped at the resistor's OUT end into the metal-3 plate.
- A substrate tap under the VSS rail ties the substrate to VSS.

OUT leaves the top plate on top metal 1 through a gap in the ring and
drops through TopVia1 onto a metal-5 island in a hole of the VDD plate.
A metal-4 line 1 um wide runs from the resistor's OUT end through the
island to the top edge. Under it a metal-3 VDD plate 5.2 um wide runs
from the resistor's end to the top edge, tied to the VDD rail by four
stacks and to the metal-5 plate by two metal-4 VDD lines with via
arrays on both sides of OUT. OUT is therefore between VDD metal above
and below from the resistor to the top edge. The bypass drain reaches
the resistor's OUT end on metal 2 over the VDD n-well.

3.5.2 Pins
~~~~~~~~~~

Every port is labelled on metal in the top cell. The pins are given in
the following table, in um (VBP filter, then VCP filter).

=======  ======  ===============================  ===============================
Port     Layer   komid_filter_bp                  komid_filter_cp
=======  ======  ===============================  ===============================
VDD      Metal1  rail (0, 53.16) to (52.76,       rail (0, 47.16) to (46.76,
                 53.96), label at the left end    47.96), label at the left end
VSS      Metal1  rail (0, 0) to (52.76, 0.8),     rail (0, 0) to (46.76, 0.8),
                 label at the left end            label at the left end
IN       Metal2  (52.36, 5.2) to (52.76, 5.6)     (46.36, 5.2) to (46.76, 5.6)
BYPASSB  Metal2  (52.36, 6.05) to (52.76, 6.45)   (46.36, 6.05) to (46.76, 6.45)
OUT      Metal4  (39.57, 53.56) to (40.57,        (33.57, 47.56) to (34.57,
                 53.96)                           47.96)
=======  ======  ===============================  ===============================

IN and BYPASSB are 0.4 um tracks that run to the right edge. OUT's
metal 4 runs from y = 29.7 um (VBP filter) or 17.7 um (VCP filter) to
the top edge. The metal-5 plate stops between the rails. Above the VSS
rail there is no metal 2 to metal 5, and above the VDD rail only OUT's
metal 4, the metal-3 plate and the four stacks that tie the plate to
the rail, 37.5 to 42.7 um from the left in the VBP filter and 31.5 to
36.7 um in the VCP filter.

3.5.3 Sign-off
~~~~~~~~~~~~~~

signoff/komid_filter.toml lists both cells with the corners of the
array's configuration and parasitics = "c".
``signoff run signoff/komid_filter.toml -j 2`` ends SIGNOFF PASS: DRC
has no error in either cell, LVS matches both uniquely, and the tools'
wiring figures are 62.6 fF (VBP filter) and 57.1 fF (VCP filter). In
the LVS netlists the capacitor is a two-pin device without permutation,
and the layout's (OUT, VDD) pairs with the schematic's XCF OUT VDD, so
the top plate is OUT as it must be. The array's and the switches' GDS,
rebuilt after the change to layout/draw.tcl, show no difference in a
KLayout XOR of every layer.

benches/filter.sp holds each filter alone through the specification's
supply step (3.0 V to 3.3 V in 100 ns). Each filter is fed from its own
master-like input: the low range's 20 source slices as one diode of
4u/4u with m = 20, the 47 kOhm self-bias rppd and a 10 uA sink, with
60 fF on the IREF node (the route estimate and the fixture reference's
capacitance). The VBP filter takes VBPM and the VCP filter the IREF
node, and BYPASSB is at VDD (low range). The load is the extracted
array's gate side from build/signoff/komid_array/netlists/komid_array.spice
(``signoff run signoff/komid_array.toml --only lvs,pex -j 2``): 126
source gates of 4u/4u, 896 fF to VDD and 2.0 fF to VSS on VBP, and 126
cascode gates of 1u/0.5u with their sources fed 0.5 uA each and their
drains at 1 V, 314 fF to VDD and 3.5 fF to VSS on VCP. The figure is the
largest change of VDD - OUT from its value before the step. The rows and
their figures are given in the following table (``signoff run
signoff/komid_filter.toml -j 2``).

=========  ======  ===========  ===========  ===========  ==========================
Row        Max     tt           slow_cold    fast_hot     Input's own change
=========  ======  ===========  ===========  ===========  ==========================
bp_hold    1.0 mV  0.631 mV     0.550 mV     0.733 mV     1.48, 1.35 and 1.67 mV
cp_hold    20 mV   6.19 mV      5.80 mV      6.62 mV      6.99, 6.80 and 7.27 mV
=========  ======  ===========  ===========  ===========  ==========================

The array turns 1 mV of VDD - VBP into 0.676 uA (0.68 LSB of the low
range, note 1.3), so 1.0 mV keeps VBP inside the specification's 1 LSB
supply step, and a VBP filter that passed its input unfiltered would
fail the row. VDD - VCP sets the source devices' drain voltage one for
one, and 20 mV spends a fifth of the 0.1 V margin that the self-bias
resistor is sized for (note 1.8). The VCP filter passes most of the
IREF node's move, which it is not sized to stop. A bench run takes
about 2 s a corner.

3.5.4 Whole DAC
~~~~~~~~~~~~~~~

While the filters alone were drawn, signoff/komid.toml simulated them
extracted with the other blocks' schematics and the top level's wire
estimates. The two rows that the filters moved are given in the
following table, from ``signoff sim
signoff/komid.toml supply_step --corner tt,slow_cold,fast_hot -j 2`` and
``signoff sim signoff/komid.toml range_step --corner
tt,slow_cold,fast_hot -j 2``. The schematic figures were run again at
commit cb31836 with the same commands and equal those of run A of the
results before the macro was drawn.

============================  ==========  ==========  ==========
Figure                        tt          slow_cold   fast_hot
============================  ==========  ==========  ==========
supply_step, schematic        0.4511      0.4648      0.4284
supply_step, extracted        0.4641      0.4805      0.4388
range_step, schematic (us)    1.7817      1.8772      1.8975
range_step, extracted (us)    1.7903      1.8858      1.9086
============================  ==========  ==========  ==========

The extracted filters add 0.010 to 0.016 LSB of supply step, mostly
from the VBP filter's 1.06 fF from OUT to VSS, 0.24 fF from MID to VSS
and 0.67 fF from IN to VSS, and 9 to 11 ns of range change. Both rows
still hold (0.5 LSB and 2 us).

The IN wells' junctions to the substrate are not in these figures.
Magic's extraction for the kit has no well capacitance, and the pex
netlists hold only 0.67 fF of wiring from IN to VSS in each filter. The
kit's nearest model is the isolation box's n-well junction (ddnwpsub,
which is an n-well over nBuLay), which gives 9.4 fF for a 3.9 um by
5.24 um well at 2.07 V and -40 C (VBPM at slow_cold) and 9.9 fF at 1.6 V
(the IREF node), read at 1 MHz in a small ngspice deck with the kit's
dio_ss library. With one such diode from VBPM and one from the IREF pin
to VSS (XNWBP VBPM VSS ddnwpsub w=3.9u l=5.24u and the same on IREF),
added inside komid_top in copies of the three run folders of
build/signoff/komid.sim.supply_step and rerun there with
``SPICE_USERINIT_DIR=build/signoff/komid.sim.supply_step/spice ngspice
-b run.sp``, the row read as given in the following table.

=====================================  ==========  ==========  ==========
Figure                                 tt          slow_cold   fast_hot
=====================================  ==========  ==========  ==========
supply_step, extracted filters         0.4641      0.4805      0.4388
with both IN wells' junctions          0.5294      0.5429      0.4989
with the VBPM well alone                           0.5218
with the IREF well alone                           0.5023
=====================================  ==========  ==========  ==========

The wells add 0.060 to 0.065 LSB and take the row supply_step_half
(0.5 LSB) over at tt and slow_cold, while the specification's 1 LSB is
still met. The VBPM well costs about 0.0044 LSB a femtofarad and the
IREF well 0.0022, as note 1.11 found for the routes. The first drawing
of the IN well, 6.0 um by 5.24 um with the tap between the sources,
gave 11.5 fF and 12.2 fF in the same model and 0.540, 0.553 and 0.508
LSB. The estimate is not a sign-off figure. Neither the schematic nor
the extraction holds the wells. The same estimate on the whole drawn
macro is given in note 3.7.

3.5.5 Planted fault
~~~~~~~~~~~~~~~~~~~

The fault fault_vbp_cap_to_vss now patches layout/komid_filter.tcl. It
drops the via arrays that tie the VBP filter's metal-5 plate to VDD and
ties the plate to the VSS rail with a stack, so the capacitor's bottom
plate returns to VSS. Its [[fault]] runs make layout. The former patch
of spice/komid_top.spice no longer applied, since the filters were
typed out into their own cells.

``signoff run signoff/komid.toml --only faults -j 2`` planted it,
rebuilt the layout, extracted the patched GDS and simulated the row
supply_step from that netlist, in which the capacitor is X0 OUT VSS.
The row read 39.3 to 67.5 LSB (67.5 LSB at slow_cold) against 1 LSB,
and the fault was reported caught. The fault run checks the row alone and does not run LVS, so the
layout's mismatch with its schematic does not stop the simulation, and
a connectivity change in a drawn block reaches the benches through the
extraction. Inner nets of the patched cell lose their schematic names
(MID became net_39_82_7_27), so only nets labelled in the top cell can
be probed under such a fault.

3.5.6 Faults met
~~~~~~~~~~~~~~~~

- The kit's cap_cmim generator stops at 30 um. The sizes in use are
  within the kit's MIM.g limit (5,625 um2), so the script raises the
  generator's wmax and lmax to the side asked for.
- Magic writes rppd without EXTBlock, and neither the kit's LVS nor
  Magic's own GDS reader then sees a resistor. A MASKHINTS_EXTBLOCK
  property on the resistor cell adds it. Its values are in Magic's
  internal units (0.005 um).
- The first drawing put 7.9 fF from OUT to VSS in the VBP filter's
  extraction, 6.5 fF of it from the top plate's edge field, which a
  wider metal-5 plate barely reduced (3.7 fF with 8 um more). The
  top-metal-1 VDD ring brought the top plate's share to 0.1 fF and OUT
  to 1.1 fF.
- Magic's extraction keeps about 7 aF a micrometre of wire edge from
  metal 2 to the substrate even over an n-well or a metal-1 plate, so
  the remaining OUT and MID capacitance to VSS scales with their length,
  not with what lies below them.
- The ring's gap was first cut out of a painted ring, which left the
  ring's ends with TopMetal1 too narrow (TM1.a, TM1.b) and a TopVia1 at
  its edge (TV1.d), and cut the OUT island's TopVia1, which left the top
  plate unconnected in LVS. The ring is now drawn as five pieces and the
  island after it.
- With the two PMOS diffusions abutted at their sources, Magic merged
  the two contact columns and placed cuts between them (Cnt.b, M1.b).
  The diffusions are now 0.3 um apart.
- The substrate tap's thick-oxide layer first reached 0.07 um below the
  cell's lower edge, so the tap was moved up.

3.6 Switch drivers
------------------

The three driver strengths are drawn by layout/komid_driver.tcl in Magic
from the kit's sg13_hv_pmos and sg13_hv_nmos generators. One script
draws komid_driver_1, komid_driver_2 and komid_driver_4 from a table of
the last-stage strength k and writes one GDS for each, with one top cell
named as the cell. The devices and sizes are those of the typed-out
schematics, one finger each. Every cell measures 9.02 um by 11.40 um
(102.83 um2) with its lower-left corner at (0, 0), so the six drivers
of the DAC take 54.12 um in a row.

Each cell holds six columns at a 1.34 um pitch, a PMOS over an NMOS in
each. The columns are given in the following table, with x of the gate
centre in um.

==========  ======  ====================  ==============================
Column      x       Devices               Input and output
==========  ======  ====================  ==============================
1           1.16    XTGP over XTGN        DI to DY, pass gate held on
2           2.50    XLPP over XLPN        DY to GP
3           3.84    XI0P over XI0N        D to DB
4           5.18    XI1P over XI1N        DB to DI
5           6.52    XLNP over XLNN        DX to GN
6           7.86    XIAP over XIAN        DI to DX
==========  ======  ====================  ==============================

The two output branches are mirrored about the cell's middle. The GP
stage and the GN stage stand at the same distance from it with their
drains turned inwards, and the pass gate and the inverter that feed them
stand outside them, so GP and GN see the same wiring. The extracted wiring on GP exceeds
that on GN by 0.08 fF to 0.09 fF of 1.3 fF to 2.3 fF, almost all of it
to VSS.

The NMOS tops are aligned at y = 5.20 um and the PMOS bottoms at
7.47 um, so the gap between the rows is the same in every column. The
PMOS gates are contacted below their diffusion at 7.25 um, and in the
five inverter columns the gate runs down in poly to the NMOS. The drains
of each column are joined by a metal-1 strap on the drain side, held
0.18 um off the gate pad. Two metal-2 tracks cross the gap, DI at
6.03 um and DY, DB and DX at 6.64 um, and each gate pad reaches its
track on a metal-1 strip down the middle of its column. The sources run
in metal 1 straight to the rails. The pass gate's PMOS gate runs on
metal 3 left and down to VSS and its NMOS gate right and up to VDD, so
that the two ties never cross. Both land on the rails through via
stacks at x = 2.30 um, outside the rails' first 2 um.

The n-well covers the PMOS row from 6.85 um up to the top edge, and an
n-well tap strip lies under the VDD rail, 0.64 um inside the well's top
edge. A substrate tap strip lies under the VSS rail, within 5 um of
every NMOS.

The ports are given in the following table, in um in the cell's own
GDS. They are the same in the three cells. Each port's metal reaches
the named edge with no other metal of its layer between, and no metal 2
to metal 5 lies over the first or last 2 um of either rail.

======  =======  =================================  ==========
Port    Layer    Rectangle (x1, y1, x2, y2)         Edge
======  =======  =================================  ==========
D       Metal2   3.690, 11.100, 3.990, 11.400       top
GP      Metal2   2.765, 0.000, 3.065, 0.300         bottom
GN      Metal2   5.955, 0.000, 6.255, 0.300         bottom
VDD     Metal1   0.000, 10.300, 9.020, 11.400       top rail
VSS     Metal1   0.000, 0.000, 9.020, 0.800         bottom rail
======  =======  =================================  ==========

D's metal 2 runs from the top edge down to the first gate's via at
7.25 um,
and GP and GN run from the NMOS drains down to the bottom edge. The VDD
rail is 1.1 um wide to cover the n-well tap.

``signoff run signoff/komid_driver.toml -j 2`` ends SIGNOFF PASS. DRC
finds no error in the three cells, LVS matches every cell, and the
extraction holds 10.96 fF, 11.74 fF and 13.40 fF of wiring in
komid_driver_1, komid_driver_2 and komid_driver_4.

The following faults were met on the way:

- The first n-well tap lay 0.2 um inside the well's top edge, against
  0.62 um for a tie in the thick oxide (NW.e1). The tap was moved down,
  the VDD rail widened to 1.1 um over it and the cell made 0.4 um
  taller.
- The 0.4 um square metal-1 pad of a via on a gate contact came 0.09 um
  below the diffusion stripes (M1.b). A via that took its metal 1 from
  the generator's gate pad alone failed V1.c, V1.c1 and M1.d, because
  that pad is only 0.16 um tall. The gate vias now carry their own
  0.43 um by 0.21 um pad, the generator's pad size with a via.
- The substrate tap first sat 0.2 um above the bottom edge, and the
  thick-oxide layer that Magic grows around it reached 0.07 um below
  the cell. The tap was raised to 0.27 um.
- At a 1.34 um pitch the 0.4 um pads of the vias on the drain straps
  and on the NMOS drains of GP and GN came within 0.16 um of the next
  column (M1.b). Those vias now carry a metal-1 pad 0.21 um wide, no
  wider than the strap.

3.6.1 Crossing of GP and GN
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's row holds the voltage at which GP and GN cross on a code
edge. benches/driver.sp drives each extracted strength into the largest
switch pair that it serves, bit 3 for komid_driver_1, bit 4 for
komid_driver_2 and bit 5 for komid_driver_4. The pairs are kit devices
sized as in the switch schematic, with their sources at VDD - 0.3 V,
their drains at 1 V and 5 fF of wire on each gate. D is stepped up and
down through 1 kOhm with 1 ns edges, and GP at the crossing is read as a
fraction of VDD.

While the current moves from one switch to the other, the bit net
rises until one of them conducts. It can rise to about 0.3 V below VDD
before its slices leave saturation (0.30 V at slow_cold and 0.42 V at
fast_hot, note 3.2). From there a switch conducts once its gate falls
below a level that the bench reads on a replica of the bit-3 switch, at
0.1 uA per square (switch_on_frac). That level is 0.61 of VDD at
slow_cold, 0.69 at tt and 0.76 at fast_hot. The row gate_crossing
holds the worst crossing below 0.45 of VDD, which keeps 0.16 of VDD
(0.48 V at 3.0 V) below that level.

The following table gives the figures of ``signoff sim
signoff/komid_driver.toml driver --corner tt,slow_cold,fast_hot -j 2``
at commit 4fe8ba8. ``signoff run signoff/komid_driver.toml -j 2`` at
commit 55836db gives the same worst figures, 0.273, 0.302 and 0.258.

============  ==========  ==========  ==========  ==========  ==========  ==========
Corner        k 1 up      k 1 down    k 2 up      k 2 down    k 4 up      k 4 down
============  ==========  ==========  ==========  ==========  ==========  ==========
tt            0.142       0.255       0.068       0.273       0.027       0.273
slow_cold     0.142       0.261       0.066       0.286       0.023       0.302
fast_hot      0.144       0.248       0.075       0.258       0.037       0.248
============  ==========  ==========  ==========  ==========  ==========  ==========

The worst figure is 0.302 of VDD at slow_cold, on the falling edge of
komid_driver_4, and the same bench on the schematic drivers
(``--schematic``) gives 0.295. On the rising edge of D the GP stage's
pull-down leads, and on the falling edge the GN stage's, so every
crossing lies in the lower third of the supply.

3.6.2 Extracted drivers in the whole DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the drivers alone were drawn, signoff/komid.toml simulated them
extracted with the other blocks' schematics. The following table
compares the settle and supply rows with the run of commit 72fee7b
(run A of the results before the macro was drawn), and
with the drivers from their schematics (the configuration of commit
84fa4e8, which did not yet list the drivers' layouts, run as
``signoff sim CONFIG BENCH --corner tt,slow_cold,fast_hot -j 2``). The
extracted figures come from
``signoff sim signoff/komid.toml settle --corner tt,slow_cold,fast_hot
-j 2`` and the same for supply, at commit 4fe8ba8.

=======================  ================  ======================  ======================
Figure, tt/slow/fast     Run A             Schematic drivers       Extracted drivers
=======================  ================  ======================  ======================
settle.t_settle_ns       11.7/13.2/10.8    11.68/13.16/10.85       11.42/13.01/10.71
supply.idd_ua            264.2 to 264.5    264.37/264.23/264.51    264.37/264.23/264.51
supply_step.peak_lsb     0.428 to 0.465    0.451/0.465/0.428       0.451/0.465/0.428
=======================  ================  ======================  ======================

The settling time falls by 0.14 ns to 0.26 ns, the supply current is
unchanged to 0.01 uA, and the supply step, which holds the code still,
is unchanged to six digits.

The major-carry edge was read at slow_cold by rerunning the deck of the
settle run in a copy of its run folder with GP, GN and the bit nets of
bits 0, 4 and 5 saved (``ngspice -b run.sp`` with SPICE_USERINIT_DIR
set to the run's spice folder). The following table gives GP at the
crossing of GP and GN, the largest rise of the bit net after the edge,
and the output current over 30 ns after the edge.

==========  ============  ============  ============  ============  =================
Edge        Drivers       Bit 5         Bit 4         Bit 0         Output current
==========  ============  ============  ============  ============  =================
31 to 32    schematic     0.053 V       0.840 V       0.816 V       124.22 to 128.29
31 to 32    extracted     0.038 V       0.895 V       0.856 V       124.37 to 128.37
32 to 31    schematic     0.947 V       0.166 V       0.416 V       125.30 to 129.77
32 to 31    extracted     0.970 V       0.130 V       0.359 V       125.44 to 129.55
==========  ============  ============  ============  ============  =================

The output current is in uA, 124.85 uA before the first edge and
128.88 uA before the second. Every crossing lies at or below 0.97 V,
and a switch whose source is 0.3 V below VDD conducts with its gate
below 1.83 V at slow_cold, so no bit net has to rise near its slices'
limit before one switch of its pair conducts. The bit nets bear this
out. With the extracted drivers C5 rises by at most 40.4 mV (32 to 31),
C4 by 21.0 mV and C0 by 18.6 mV, against 40.0 mV, 20.4 mV and 18.6 mV
with the schematic ones, from about 1.7 V and about 1 V below their
limit. No pair opens.

3.7 Macro
---------

The macro komid_top is placed and joined by layout/komid_top.tcl in
Magic. The script reads the eight leaf GDS files, takes each leaf's
outline and pin rectangles from its labels, places the leaves and joins
them with straight metal tracks and via stacks from layout/draw.tcl.
It writes build/layout/komid_top.gds and the LEF abstract
build/lef/komid_top.lef, which is built and not committed. The macro
measures 236.00 um by 158.46 um (37,397 um2, the LVS figure
komid_top.area_um2), against the project's budget of 40,000 um2.

3.7.1 Floor plan
~~~~~~~~~~~~~~~~

The leaves are placed as given in the following table, in um from the
macro's lower-left corner. The array keeps its own origin, so the
script's coordinates are the array's, shifted by (5.64, 61.10).

================  ==================  ==================  ===================
Leaf              Lower left          Upper right         Orientation
================  ==================  ==================  ===================
komid_filter_bp   (7.57, 1.50)        (60.33, 55.46)      as drawn
komid_bias        (63.33, 1.50)       (162.33, 31.30)     as drawn
komid_filter_cp   (172.45, 1.50)      (219.21, 49.46)     mirrored left-right
komid_array       (2.86, 58.32)       (233.14, 123.10)    as drawn
komid_steer       (185.64, 128.96)    (212.92, 139.76)    upside down
komid_driver_1    (169.72, 146.56)    (208.80, 157.96)    four, bits 0 to 3
komid_driver_2    (209.80, 146.56)    (218.82, 157.96)    bit 4
komid_driver_4    (219.82, 146.56)    (228.84, 157.96)    bit 5
================  ==================  ==================  ===================

The bottom band holds the VBP filter, the master and the mirrored VCP
filter, bottom-aligned on a common VSS rail, 3 um below the array's
gate buses. Each filter is placed so that its OUT pin meets the free
metal-4 window of an array column (2.2 um to 6.75 um into the column,
below the guards), column 3 for VBP and column 14 for VCP. OUT then
rises 9.5 um straight up on metal 4, over a metal-3 VDD plate that fills
the gap and joins the array's own plate, under the array's metal-5 and
top-metal-1 VDD, and lands on its bus with one via. VBP and VCP never
cross VSS metal, and the top level's part of the VBP line is those
9.5 um.

The master feeds each filter through the 3 um gap beside it. VBPM (or
IREF) leaves the master's side pin on metal 2, drops on a metal-3 line
to the filter's IN pin, and RANGEB runs beside it on metal 2 to the
BYPASSB pin. The IREF pin leaves the master's lower edge on metal 2 to
the macro's bottom edge, and RANGE runs along a channel 1.5 um deep
under the band to the left margin and up it to the top edge.

Above the array the six bit buses are carried on metal 5 into the
array's right ring column, where metal 4 is free, and six metal-4
risers at a 1 um pitch (x = 219.64 um to 224.64 um) climb over a metal-3
VSS plate joined to the array's shield. Each riser turns onto a metal-3
jog row (0.8 um pitch, bit 5 nearest the switches) that reaches the
switches' C pin above it on metal 2. The switches are placed upside
down, so their C pins face the array and their gate pins face the
drivers. The six drivers sit in a row above, centred on the switches,
and the twelve gate lines meet in a channel of six metal-3 rows. A line
that moves right takes a higher row the further right it starts, and a
line that moves left the further left, so that no metal-2 drop of one
line overlaps another's in height, and the two sets share the rows.
The code pins run straight up on metal 2 to the top edge. IOUT leaves
the switches' metal-3 track to the right margin and runs down it to
the bottom edge, and the dump current enters the array's metal-3 VSS
plate beside the switches.

VDD enters on top metal 1, a strap 2 um wide down each side of the
macro, joined to the array's top-metal-1 bus and to two straps across
the top band over the switches' tap strip and the drivers' rails. The
bottom band's VDD rails are tied at both ends of each rail to the
metal-3 gap plate and through it to the array's plate. VSS runs on
metal 1 down both sides, joined to the array's substrate ring at its
bottom and top and to the bottom band's common rail. The drivers' VSS
rail drops on metal 1 to the array's ring beside the row.

3.7.2 Pins and abstract
~~~~~~~~~~~~~~~~~~~~~~~

Every pin is labelled on metal at the macro's edge, and the script gives
each a direction and use for the abstract. The LEF abstract is written
by Magic's ``lef write -hide``, which gives CLASS BLOCK, each pin's own
metal under PIN and the rest of the macro under OBS on every layer.
signoff/komid_top.toml gives it to the sign-off's lef check. The pins
are listed in datasheet section 2.

3.7.3 Sign-off of the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/komid_top.toml`` checks DRC, LVS against
spice/komid_top.spice, which now includes the leaves' schematics and no
wire-load estimates, the LEF and the area row. The first placement
failed DRC three ways, all at the top level. The metal-3 fill over the
master was wider than 30 um (Slt.c.M3) and is now two straps 1 um wide,
the drivers' n-wells stood closer than the same-net notch rule allows
(NW.b, 0.62 um) and now stand 0.4 um further apart, and the top-metal-1 bus left a
0.14 um notch against the array's bus (TM1.b) and now covers it. The
filters' places are rounded up to the next column window, after the
first script rounded to the nearest and put the VBP filter 2.7 um
outside the left margin. The VSS straps first stood 0.3 um inside the outline,
so the VSS pins did not reach the macro's edge, and they now start at
it. signoff/komid_top.toml first held the area row alone, and sign-off
refused a configuration of kind analog whose rows no bench measures, so
the area row moved to the project rows of signoff/komid.toml and the
macro's configuration runs the array bench on the macro's extraction
(row bit_weight, 0.25 LSB, no mismatch).

signoff/komid.toml lists komid_top alone with its layout key, so every
row of the specification and the project's rows run on the macro's flat
extraction, 516 devices and 1,159 capacitors (3,144 fF). The extraction
keeps the schematic's net names, so the benches still probe VBPM, VBP,
VCP and C5. The following table compares the rows that moved, from
run A (extracted array and switches, schematic master, filters and
drivers, estimated wire loads) to run M (the whole extracted macro,
``signoff sim signoff/komid.toml linearity function compliance headroom
settle supply_step startup supply range_step model --corner
tt,slow_cold,fast_hot -j 5 --out build/char`` at commit 51d9e71). Every
row is met in run M.

==============================  ======================  ======================
Figure (tt / slow_cold / ff)    Run A                   Run M
==============================  ======================  ======================
supply_step.peak_lsb            0.451 / 0.465 / 0.428   0.309 / 0.297 / 0.311
settle.t_settle_ns              11.7 / 13.2 / 10.8      11.48 / 13.00 / 10.71
range_step.t_settle_us          1.78 / 1.88 / 1.90      1.791 / 1.887 / 1.914
headroom.compliance_v           0.414 / 0.383 / 0.483   0.414 / 0.383 / 0.483
model.rout_high_mohm            782 / 985 / 389         782 / 985 / 390
worst DNL, low range (LSB)      0.152 at slow_cold      0.171 at slow_cold
==============================  ======================  ======================

The supply step fell by a third, because the estimates put 20 fF on
VBPM, 10 fF on IREF and 5 fF on VBP and VCP, all to VSS, and the drawn
routes run over VDD. In run M's extraction VBP holds 3.0 fF to VSS
(the array's budget allows 5 fF), VBPM 2.5 fF, IREF 4.1 fF and VCP
4.8 fF. The bit nets hold 78 fF to VDD and to the gate lines, against a
budget of 50 fF, mostly inside the array (note 1.4). The range change
at fast_hot grew by 14 ns, from the filters' own wiring (note 3.5.4),
and keeps 86 ns inside the 2 us stretch row. The DNL figures differ
because the extraction renumbers the devices, and the same seeds then
draw each slice's mismatch in another order, so the samples are new
draws of the same population. The worst of 90 is still a third of the
limit.

3.7.4 Filter wells, outside the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's extraction for the kit has no well capacitance, so the junctions
of the two filters' IN wells (3.9 um by 5.24 um each, on VBPM and on
the IREF pin) are in no netlist. They were estimated as in note 3.5.4,
with the kit's ddnwpsub diode of the same size added inside komid_top
in copies of run M's supply-step folders and rerun there
(``SPICE_USERINIT_DIR=build/char/spice ngspice -b run.sp``). The
following table gives the supply step with them.

=================================  ==========  ==========  ==========
Figure                             tt          slow_cold   fast_hot
=================================  ==========  ==========  ==========
supply_step, run M                 0.309       0.297       0.311
with the VBPM well                 0.342       0.329       0.341
with the IREF well                 0.336       0.322       0.338
with both wells                    0.369       0.354       0.368
=================================  ==========  ==========  ==========

The wells add about 0.06 LSB, and the row keeps 2.7 times its margin to
the specification's 1 LSB and stays under the project's 0.5 LSB. The
figures in the datasheet are run M's, with this estimate beside them.

3.8 VBP route over VSS
----------------------

A slip at the top level that runs the VBP route over a VSS strip for
its whole run was to be planted as a fault that fails the supply-step
rows. In this floor plan the top level's part of VBP is the 9.5 um
riser, and 3 um of it lies in the gap outside the array. In a scratch
copy of the script the gap's metal-3 VDD fill was cleared left of the
riser and a metal-3 VSS strip, tied to the left margin's VSS strap, was
drawn under the riser for its whole run in the gap. ``signoff sim
signoff/komid.toml supply_step --corner tt,slow_cold -j 2`` on that copy
read 0.322 LSB at tt and 0.311 LSB at slow_cold, against 0.318 LSB at
tt on the same commit without it, so the strip costs about 0.004 LSB.
A failure of the 0.5 LSB row would need about 15 fF more from VBP to
VSS, which is a route of over 100 um on a VSS plate. The fault was
therefore not planted, and no route was lengthened to make it
catchable. It is not kept as an open item either, because no slip of
the 9.5 um riser can make a row fail, and the class of slip it stood
for (VBP capacitance to VSS in the layout) is already planted as
fault_vbp_cap_to_vss (note 3.5.5).

3.9 Floating nets in the extraction
-----------------------------------

Sign-off ties every extracted net that reaches no device terminal and
no port to ground through 1e15 Ohm, with an Rfloat line in the
netlist. The macro's extraction holds three such nets. They are listed
in the following table by their names, which give their places in the
extraction's coordinates (the macro's less 5.64 um and 61.10 um), with
the capacitance that the extraction puts on each.

==================  ===============================  ==========  ==========
Net                 Conductor                        Total       To VDD
==================  ===============================  ==========  ==========
net_60_93_n32_35    body of R_b, VBPM to IREF        14.04 fF    12.65 fF
net_41_75_n51_9     body of the VBP filter's XRF     3.22 fF     2.99 fF
net_179_25_n51_9    body of the VCP filter's XRF     1.51 fF     1.34 fF
==================  ===============================  ==========  ==========

Each net is the resistive region of an rppd. R_b (0.5 um by 91 um) is
drawn by layout/komid_bias.tcl, and the filters' XRF (0.5 um by 22 um
and by 10 um) by layout/komid_filter.tcl. In Magic's .ext file each
net is a node of layer pres whose area is the resistor's w times l,
named after the body's lower-left corner. The leaves' own extractions
(``signoff extract signoff/komid_bias.toml komid_bias`` and the same
for the two filters) hold the same nets at (3.24, 27.25),
(39.82, 7.70) and (33.82, 7.70) um in each cell.

Magic's extraction for the kit gives the body of each rppd a node of
its own. The resistor's device line in the netlist names only its two
ends and VDD, so the body's capacitance to VDD, to VSS and to its
neighbours hangs on a node that nothing else touches. None of the three nets is a piece of metal, a
fill, a plate or a dummy terminal. Tying a body to VDD would short its
resistor to VDD, and removing it would remove the resistor. The layout
is therefore not changed, and the Rfloat lines stay in the macro's
extraction and in those of the master and the filters.

The kit's rppd model (r3_cmc) already places the poly's capacitance to
its body terminal, which is VDD for all three, half on each end. An AC
run of the model alone at 1 MHz gives 8.75 fF for R_b, 2.20 fF for the
22 um resistor and 1.06 fF for the 10 um one, so most of the body
capacitance to VDD is simulated already. To bound what the floating
nets leave out, each body's capacitors were moved half to each end of
its resistor, and the Rfloat lines removed, in copies of the three run
folders of ``signoff sim signoff/komid.toml supply_step --corner
tt,slow_cold,fast_hot -j 2 --out build/before_supply_step`` at commit
ee91105. Each copy was rerun with
``SPICE_USERINIT_DIR=build/before_supply_step/spice ngspice -b run.sp``.
The same signoff command at commit 6d9aaac, which changes no layout,
gave the same figures to five digits. The figures are given in the
following table.

===========================================  ==========  ==========  ==========
supply_step.peak_lsb                         tt          slow_cold   fast_hot
===========================================  ==========  ==========  ==========
extraction as written, ee91105 and 6d9aaac   0.30865     0.29709     0.31108
body capacitance moved to the ends           0.31188     0.30036     0.31421
===========================================  ==========  ==========  ==========

The bodies' capacitance is worth at most 0.0033 LSB of supply step, and
less than that in fact, because the moved copy counts the model's
share a second time. Run M's figures stand. No other bench was rerun
with the moved capacitance.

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
tt,slow_cold,fast_hot``, extracted array, commit 58b8e10). What was left
was the output resistance, which the model took from the transient
array bench at 11.9 to 17.5 MOhm in the high range. With the resistance
from operating points (note 2.11) the model row reads 0.0015, 0.0025
and 0.0015 LSB at tt, slow_cold and fast_hot (same command, commit
81980c4).

4.2 Output-resistance faults
----------------------------

The model takes the high range's output resistance at code 63 from the
array's block bench, and the row model_rout_high holds it to 150 MOhm,
the minimum that the datasheet guarantees. The least figure from
operating points is 377 MOhm, in the 30 mismatch samples at fast_hot
(389 MOhm without mismatch), so 150 MOhm leaves a factor of 2.5. The
compliance row alone would ask for 0.75 MOhm (0.5 LSB of 4 uA over
1.5 V).

Two planted faults are held by the row. fault_cascode_gate ties the
array's cascode gate port to VSS at the top level. The cascodes are then
driven fully on, the DAC still sources its current (unit_iref_high
0.4016 to 0.4026), and the 4 um source device alone sets each slice's
output resistance. fault_array_vbp_to_vss ties the mirror gate port to
VSS, and the 0.5 um cascodes alone then set the current. The following
table gives their figures (``signoff sim signoff/komid.toml model
--corner tt,slow_cold,fast_hot -j 2`` on a patched copy of commit
81980c4).

=======================  ================  ==========  ==========  ==========
Fault                    Figure            tt          slow_cold   fast_hot
=======================  ================  ==========  ==========  ==========
none                     rout_high_mohm    782.19      985.32      389.45
fault_cascode_gate       rout_high_mohm    26.871      24.861      25.374
fault_cascode_gate       max_error_lsb     0.0060      0.0061      0.0073
fault_array_vbp_to_vss   rout_high_mohm    0.0788      0.0185      0.2205
fault_array_vbp_to_vss   max_error_lsb     558.8       773.2       247.5
=======================  ================  ==========  ==========  ==========

The transient bench had read the cascode tie-off above 1.5 MOhm against
a bound of 0.75 MOhm, so no tie-off of the cascode gate line failed the
row then. From operating points it reads 25 to 27 MOhm and fails the
150 MOhm bound at every corner. The compliance row still does not see
it (note 1.5).

4.3 Planted faults through the layout
-------------------------------------

With the macro drawn, the benches simulate no schematic, so each fault
that patched spice/komid_top.spice now patches the layout script that
draws what it breaks, and its [[fault]] rebuilds with ``make layout``.
fault_cascode_gate and fault_array_vbp_to_vss patch
layout/komid_top.tcl: the VCP (or VBP) filter's riser stops short of
the array's bus, and the bus runs on metal 5 to the left margin, where
a via stack ties it to the VSS strap. fault_vbp_cap_to_vss patches
layout/komid_filter.tcl (note 3.5.5). The fault run extracts the patched
layout without LVS, so a connectivity change reaches the benches.
``signoff sim signoff/komid.toml model --corner tt`` on patched copies
of commit 49efa82 read rout_high_mohm 26.87 MOhm with the cascode gate
on VSS and 0.079 MOhm with the mirror gate on VSS, the figures of the
schematic faults in note 4.2 to four digits, and both fail the 150 MOhm
row.

5. KOMID8
=========

KOMID8 is the segmented 8-bit member of the family. It reuses KOMID's
slice, gate-filter template, drivers and bench fixture, and adds an
array of 510 slices, a master of 80, a thermometer decoder and a delay
cell for the binary bits. Every block is a schematic, so the notes below
come from schematic runs of signoff/komid8.toml and of
crossings/komid8_crossings.toml.

5.1 Operating point of the whole DAC
------------------------------------

The decoder and the delay cell hold 50 inner nodes in series stacks, 34
in the decoder and 16 in the delay cell. Where both neighbouring devices
are off, such a node is held only by their leakage, a few femtoamperes.
At code 255 the 25 nodes of the PMOS stacks are in that state, and the
operating point of komid8_top then fails at tt: Newton, gmin stepping
and source stepping all give up after about 17 s. The following table
gives the point at three codes and three corners, each at its corner's
own supply and temperature, with the options of the whole-DAC benches
(KLU, gear, reltol=1e-4) and with optran off, so that a point either
solves or stops. Each figure is ngspice's analysis time of a point that
solved, without and with the leak paths described below. The points
come from scratch decks of komid8_top built on the cells of ``signoff
sim signoff/komid8.toml compliance --corner tt,slow_cold,fast_hot`` at
commit ee91105, which are unchanged since.

===================  ========  ========  =========  =========  ========  ========
Code                 tt        tt        slow_cold  slow_cold  fast_hot  fast_hot
                     without   with      without    with       without   with
===================  ========  ========  =========  =========  ========  ========
255, high range      fails     4.2 s     3.8 s      4.1 s      7.7 s     8.1 s
255, low range       fails     5.0 s     5.0 s      4.2 s      12.0 s    6.6 s
127, high range      6.1 s     4.9 s     4.9 s      5.8 s      6.5 s     4.7 s
===================  ========  ========  =========  =========  ========  ========

The failure depends on the corner, the temperature and the solver.
Without the leak paths the benches range_step and supply_step stop at tt
(code 255, low range, KLU), and the supply bench's point fails at
slow_cold and fast_hot (27 C and 3.3 V, ngspice's own solver), while
compliance and settle solve. The nodes themselves are the cause. At tt,
code 255, high range, 1 TOhm on the delay cell's eight PMOS stack nodes
alone lets the point solve, while 1 TOhm on eight of its driven nodes
(N0 to N3 and A0 to A3) or on the decoder's 34 nodes alone does not. In
the low range the 25 PMOS stack nodes alone are not enough, and all 50
are. Nodesets on the 50 nodes, at the rails or at the voltages of a
solved point, did not converge either. The resistance has a window at
tt, code 255, high range: 10 GOhm to 3 TOhm solve, 10 TOhm to 10 POhm
do not.

benches/komid8_stack_nodes.spice puts 100 GOhm from each of the 50 nodes
to the rail under its devices (VSS for NMOS, VDD for PMOS), 30 times
inside that window, and the five whole-DAC decks that start from an
operating point (compliance, range_step, settle, supply and supply_step)
include it in place of ``.option rshunt=1e12``. It adds no element to
any block's netlist. Stacks whose inner nodes always conduct would need
other gates or keeper devices in the decoder and the delay cell, which
would change their timing. Each resistor names its node as the deck sees
it (XDUT.XDEC.P1A), and ngspice joins it to the block's own node: a
scratch operating point holds the same node vectors with and without the
file. A misspelt name makes a new node at the rail, which ngspice
accepts without a word, so tests/komid8_stack_tests.tcl, part of ``make
test``, checks the file against the stack nodes and rails of both
netlists. The decks
also turn optran off, so a point that fails stops the bench instead of
being settled by a hidden transient. The walk of note 5.6 starts from
code 0, which solves without the file, and does not include it.

The leak paths draw at most 36 pA each and none of it through R_b. The
following table gives their effect on the output at high-range full
scale, code 255, against a point without them, and that of the former
1 TOhm from every node for comparison. At tt no point solves without
them, so the reference there is the analog blocks with the segment and
bit drivers fed from the pins in place of the decoder and the delay
cell. The same scratch decks are solved here with ngspice's own solver
at reltol=1e-6, because KLU's solution of one circuit differs from that
solver's by about 1e-4 LSB at this tolerance.

===============================  ============  ============  ============
Change of the output             tt            slow_cold     fast_hot
===============================  ============  ============  ============
100 GOhm on the 50 stack nodes   +1.3e-6 LSB   -1.1e-7 LSB   +4.3e-7 LSB
1 TOhm from every node           +0.075 LSB    +0.063 LSB    +0.089 LSB
===============================  ============  ============  ============

The former shunt also pulled the floating PMOS stack nodes to 0.37 to
0.56 V at tt and code 255, where leakage alone leaves them at 3.24 to
3.29 V and the leak paths at 3.28 to 3.30 V. At the settle bench's
aligned 127 to 128 edge the delay cell's outputs then switched 31 ps
late, and the load current dipped 0.23 LSB below code 127 against
0.09 LSB now (scratch copies of the settle run at tt, commit 2a695aa).

The following table gives the whole-DAC rows at tt with the former shunt
(commit ee91105) and with the leak paths (commit 2a695aa), each from
``signoff sim signoff/komid8.toml BENCH --corner tt``. Every row is met
as before, and so at slow_cold and fast_hot (``--corner
slow_cold,fast_hot -j 2`` at commit 2a695aa), except the supply step's
2 LSB stretch row, which stays missed at every corner.

=================  ==========  =============  =============
Row                Limit       1 TOhm shunt   Leak paths
=================  ==========  =============  =============
compliance         0.5 LSB     0.0020 LSB     0.0020 LSB
settle             100 ns      6.856 ns       6.853 ns
settle_skew        100 ns      27.993 ns      27.995 ns
supply_step        4 LSB       2.989 LSB      2.989 LSB
supply             600 uA      267.99 uA      267.89 uA
range_settle       4 us        3.279 us       3.278 us
=================  ==========  =============  =============

5.2 Decoder and matching delay
------------------------------

The decoder buffers D4 to D7 through two inverters, forms each T output
in one complex CMOS gate, and ends in an output inverter, so every
output is four stages from its pin. The first cut met the thermometer
table at every corner, but its delay cell ran 0.29 ns ahead of the
decoder at tt (t_dec_ns 0.711, t_delay_ns 0.419). The decoder's second
inverters each drive 30 to 45 um of gate in eight to fifteen complex
gates, while the delay cell's drove one small gate. Each bit of the
delay cell now copies the decoder's path: the same input inverter and
2u/4u buffer, a gate load on the buffer equal to a decoder input line,
a three-high gate sized as the decoder's three-high stacks, and the same
output inverter. The bits now switch at the late end of the segments in
both directions.

The decoder bench walks D7 to D4 through 0 15 1 14 2 13 3 12 4 11 5 10 6
9 7 8 0, 10 ns a code, with D3 to D0 the complement of the upper nibble,
and every output drives a komid_driver_1 and the switch pair it drives
in the top level. The following table gives its figures (``signoff sim
signoff/komid8.toml decoder --corner tt,slow_cold,fast_hot -j 2``,
commit 4717ca3). Delays run from the first pin crossing to the output's
50 % point.

==========  =========  ========  ========  ===========  =======
Corner      off_table  off_bits  t_dec_ns  t_delay_ns   skew_ns
==========  =========  ========  ========  ===========  =======
tt          0          0         0.705     0.672        0.033
slow_cold   0          0         0.769     0.750        0.020
fast_hot    0          0         0.698     0.672        0.026
==========  =========  ========  ========  ===========  =======

The first bench took 71 s at tt, most of it in 10 ps print steps.
``tran 100p 170n 0 1n`` with the default reltol takes 14 to 17 s a
corner and moves the edges by 20 ps at most against reltol=1e-4, which
matters because fault_decoder_swap reruns the row at every corner. The
decoder's own outputs spread over about 0.2 ns, which is left as it is.

5.3 Linearity from element sums
-------------------------------

The linearity rows come from benches/komid8_linearity.sp: the master,
both filters and the array, fed by the bench reference, with each of
the 19 element nets held by its own source. One operating point a range
gives every element's current, and the deck writes the 256 codes of
each range as sums of their elements for tools/dnl_inl.tcl ``--bits
8``. ``optran 1 1 1 0 1u 0`` stops a point that Newton, gmin and source
stepping all miss, and the deck quits with status 1 unless each point's
vectors hold a value (checked once with two conflicting sources in a
copy of the run folder).

The element nets are held at 1.45 V in the low range and 1.70 V in the
high range. In the whole DAC each net is the source of the switch that
conducts, whose gate is at VSS and whose n-well is at VDD, so the
switch holds the net one body-affected VSG above VSS whether it steers
to IOUT or to the dump: 1.40 to 1.48 V (low) and 1.64 to 1.73 V (high)
over the corners, from a scratch deck of komid8_steer with ideal
element currents. Full scale moves by 0.013 to 0.024 LSB a volt of hold
(``signoff sim signoff/komid8.toml linearity --corner
tt,slow_cold,fast_hot --samples 0 --at hold=1.0,1.3,1.5,1.7,1.9 -j 2``
on a first version of the deck), so KOMID's 1.0 V would read about
0.01 LSB high.

The first deck echoed each sum, and ngspice prints an echoed vector to
six digits whatever numdgt says. At high-range full scale that is 1 nA,
and the deck read 0.0008 LSB of DNL from an array of equal elements.
The sums are now written by wrdata and formatted by
benches/komid8_sweep.tcl, and without mismatch the DNL reads 3e-10 LSB
(low) and 1e-9 LSB (high).

A sample takes 8.4 s at tt, 10.1 s at slow_cold and 11.0 s at fast_hot
(2 to 4 s an operating point, against the 8 to 10 s that the plan
feared). The following table gives the reading figures against the
plan's budgets, from ``signoff sim signoff/komid8.toml linearity
--corner tt,slow_cold,fast_hot --samples 30 -j 2`` at commit 3922880.
The unit sigma is estimated from the spread of the 15 segments of each
sample, and the carry figure is the sigma of the 127 to 128 DNL over
the 30 samples.

===========================  ======  =========  ========
Figure                       tt      slow_cold  fast_hot
===========================  ======  =========  ========
Unit sigma, low range        1.18 %  1.39 %     0.94 %
Unit sigma, high range       0.73 %  0.83 %     0.60 %
Carry DNL sigma, low range   0.069   0.081      0.055
Carry DNL sigma, high range  0.043   0.049      0.036
===========================  ======  =========  ========

The low range's unit sigma is within its 1.5 % budget at every corner,
and at slow_cold the carry reaches the plan's 0.08 LSB.

5.4 Master resistor
-------------------

IREF x R_b sets both drain margins of the master and moves them in
opposite directions. crossings/komid8_master.sp solves the master alone
and prints VDS - VDSAT of the cascode and source device of a fixed and
a switched slice, and crossings/komid8_crossings.toml adds the
crossings ss_bcs_hot (ss, 3.0 V, 125 C, bcs) and ff_wcs_hot (ff, 3.0 V,
125 C, wcs). The first cut's 64 um of rppd (about 33 kOhm) left the
switched cascodes 0.030 V at ff_wcs_hot over 30 samples. The following
table gives the least of 30 samples for four lengths (``signoff sim
crossings/komid8_crossings.toml master --corner ss_bcs_hot,ff_wcs_hot
--samples 30 --schematic -j 2``).

==============================================  =======  =======  =======  =======
Least margin of 30 samples                      64 um    60 um    58.5 um  58 um
==============================================  =======  =======  =======  =======
Switched cascode, low range (ff_wcs_hot)        0.030 V  0.046 V  0.052 V  0.054 V
Fixed cascode, low range (ff_wcs_hot)           0.050 V  0.066 V  0.072 V  0.074 V
Fixed source device, high range (ss_bcs_hot)    0.070 V  0.057 V  0.052 V  0.051 V
Switched source device, low range (ss_bcs_hot)  0.088 V  0.076 V  0.071 V  0.069 V
==============================================  =======  =======  =======  =======

The first cut's R_b was 58.5 um (about 30 kOhm, 0.300 V at tt), where
the switched cascodes and the source devices kept the same least
margin, 0.052 V, a little over ten sigma of the margins' 4.6 to 5.2 mV
spread. DNL and INL moved by less than 0.0003 LSB between 64 um and
58.5 um. The cascodes beside the switches run at four times that
density, and note 5.10 chooses R_b again, at 82.5 um. Every margin of
the present master at every crossing is in the KOMID Crossings Record,
section 5.

5.5 Gate filters, supply step and range change
----------------------------------------------

The first cut's filters (VBP 46 um square with 40 um of rppd, VCP
78 um square with 10 um) gave a supply step of 2.699, 2.751 and
2.637 LSB at tt, slow_cold and fast_hot, which meets the 4 LSB row and
misses the 2 LSB stretch row, and a range change of 3.84 us from low to
high and 6.17 us from high to low at tt, which misses the 4 us row
(``signoff sim signoff/komid8.toml supply_step`` and ``range_step`` at
commit 43ed63e). The VCP capacitor also broke the kit's limit for one
device: the maximal deck's rule MIM.g allows 5625 um2 of MIM a device,
and the kit's PCell stops at 8 pF, 73 um square.

The gate path through the VBP filter is not the largest part of the
supply step. In a scratch copy of the tt run at commit 43ed63e the
output peaks at the end of the 100 ns edge, 2.70 LSB above its level
before, falls to 0.42 LSB within 50 ns once VDD stops, rises to
0.69 LSB at 3 us and settles at 0.41 LSB, while VDD - VBP moves by less
than 0.1 mV during the edge. Most of the peak is displacement current
into the element nets, which no gate filter carries. Its paths are
measured at the end of this note.

The VBP line carries the gates of the 510 slices, 22.4 pF to VDD at tt,
so its low-range time constant is set by the filter's series path
against the array, not by the filter's capacitor: 0.67 us with 40 um of
rppd and 0.29 us with 12 um (AC runs in a scratch copy). Settling to
0.5 LSB of the low range takes about 7 time constants, so the plan's
0.8 to 1 us cannot meet the 4 us row, and the VBP filter is sized for
the range change. From low to high the high range's own pole sets the
time, and the VCP capacitor, hung on the IREF pin by the bypass, is the
lever on it.

The following table gives the trade, from scratch copies of
``signoff sim signoff/komid8.toml supply_step --corner slow_cold`` and
``range_step --corner fast_hot`` and ``--corner slow_cold``. Each
filter is given as the capacitor's side and the rppd length, the supply
step in LSB at slow_cold, its worst corner, and the range change in us.

==================  ==================  =======  ========  ========  =========  =========
VBP filter          VCP filter          Supply   Up        Down      Up         Down
                                        step     fast_hot  fast_hot  slow_cold  slow_cold
==================  ==================  =======  ========  ========  =========  =========
46 um, 40 um        78 um, 10 um        2.751
20 um, 10 um        73 um, 10 um        2.966    3.860     3.546     3.342      3.647
20 um, 10 um        73 um, 2 um         2.942    3.858     3.505     3.339      3.579
12 um, 10 um        73 um, 2 um         2.950    3.829     3.467     3.316      3.536
30 um, 20 um        73 um, 2 um                  3.922     4.216     3.390      4.400
30 um, 20 um        64 um, 2 um                  3.665     4.103     3.046      4.273
12 um, 16 um        62 um, 2 um         2.994    3.523     3.660     2.902      3.735
12 um, 12 um        62 um, 2 um         3.025    3.520     3.400     2.899      3.427
==================  ==================  =======  ========  ========  =========  =========

The VBP filter is now 12 um square with 12 um of rppd. The VCP filter
is 62 um square (5.8 pF, 2.4 times KOMID's, not the four times of the
plan) with 2 um of rppd, the largest capacitor that leaves the range
change from low to high about 0.5 us inside its row at fast_hot, room
for the drawn array's wiring. The short rppd lets the capacitor hold
the IREF pin to VDD as well (2.94 against 3.01 LSB with 30 um). The
supply step keeps about 1 LSB of margin to its 4 LSB row at every
corner, and the range change 0.50 us at fast_hot.

The supply step was split at tt on two states of the first cut. Commit
ee91105 has the chosen filters and R_b at 58.5 um, and commit c99a9b5 is
the same structure with estimated wire loads. Each run is a scratch copy
of the run folder of ``signoff sim signoff/komid8.toml supply_step
--corner tt`` at that commit, rerun with ngspice after the change given
in the following table. Each device change was checked in the simulated
netlist and in an operating-point print of the PSP model's capacitances,
and no change except that of run F moves the output before the step by
more than 0.0001 LSB. The two core dummies, with every terminal at VDD,
took the array changes as well and carry no current.

===  ====================================================================
Run  Change in the scratch copy
===  ====================================================================
A    None.
B    Drain area and perimeter of the array cascodes near zero (ad of
     1e-12 um2, pd of 0, the source side at the kit's 0.34 um2 and
     2.68 um). cjd falls from 0.264 to 0.021 fF a device, the gate-edge
     part that follows the width.
C    The same on the cascodes' source side (cjs 0.346 to 0.029 fF).
D    Array cascodes on a copy of the kit's sg13_hv_pmos with lov of
     1e-12 m, which takes cgdol and cgsol from 0.175 fF to 5e-21 F.
E    Run D, with the drain overlap put back as 19 linear capacitors of
     0.1747 fF a slice from VCP to a voltage-controlled copy of each
     element net. VCP keeps its load, and the copies supply the charge.
F    ref_ohms of 1e15 in place of 20 MOhm.
G    Junctions of the 38 switches near zero (as and ad of 1e-12 um2, ps
     and pd of 0, cjs 0.332 to 0.027 fF).
H    VBP held to VDD by 1 uF.
I    VBP and VCP each held to VDD by 1 uF.
J    Element-net wire loads to VDD removed, 384 fF in the array and the
     switches (c99a9b5 only).
K    Element-net wire loads to VSS removed, 1344 fF in the array, the
     switches and the top level (c99a9b5 only).
L    Runs J and K together.
M    Gate-line wire loads removed, 9 fF from VBP and 15 fF from VCP to
     VSS (c99a9b5 only).
N    Runs B and C together, D, F, G and I, with J, K and M at c99a9b5.
===  ====================================================================

In run A at ee91105 the output is 2.16 LSB up 20 ns into the edge and
peaks at its end, 2.99 LSB at 2.100 us. Once VDD stops it falls to
0.77 LSB at 2.135 us, rises to a hump of 1.17 LSB at 2.40 us and settles
at 0.395 LSB by about 5 us. The element net C1 rises 65.6 mV during the
edge. VDD - VCP grows to 4.5 mV at the end of the edge and decays with
the VCP filter to 0.74 mV at 3 us and 0.55 mV settled, which is the lag
of the IREF pin itself. VDD - VBP is 0.19 mV at the end of the edge,
peaks at 0.30 mV at 2.3 us and settles at 0.10 mV, and the hump follows
it. The current out of the IREF pin rises 163 nA during the edge, 150 nA
of it the charge of the 50 fF of the bench reference, and settles
15.0 nA up, the 299.45 mV rise of the pin across the reference's
20 MOhm. With VBP held (run H) the output stays between 2.42 and
2.49 LSB from 35 ns into the edge to its end, and 50 ns after the edge
it is back within 0.06 LSB of its level before, so the rise during the
edge, the hump and the settled level all come through VBP. At c99a9b5
run A peaks at 3.72 LSB at the end of the edge, dips to 1.34 LSB at
2.145 us and has its hump at 1.62 LSB at 2.33 us, with VDD - VBP at
0.34 mV and VDD - VCP at 5.3 mV at the end of the edge.

The following table gives the share of each path in the peak of the
rising edge, which is the fall of that peak from run A when the run's
change is made, in LSB of the low range. Run J moves the peak to the
hump (1.62 LSB at 2.33 us), so its row gives the change at the end of
the edge, where run A peaks. The estimates are arithmetic on the
operating point and on the waveforms of run A. At the end of the edge
the element nets rise 0.64 mV/ns against VDD's 3 mV/ns, so each
femtofarad from them to a node that follows VDD feeds 2.36 nA to the
output (0.0094 LSB), and each femtofarad to VSS takes 0.64 nA away
(0.0025 LSB). The cascode capacitances are taken from the model at
3.3 V.

=========================================  ===========  ========  ========  =======  =======
Path                                       Capacitance  Estimate  Run       ee91105  c99a9b5
=========================================  ===========  ========  ========  =======  =======
Whole peak                                                        A         2.99     3.72
Cascode drain junctions to the n-well      131 fF       1.22      B         1.13     1.13
Cascode source junctions                                          C         0.02     0.03
Cascode overlap, charge into element nets  89 fF        0.82      E         0.82     0.81
Cascode overlap, load on VCP                                      D less E  0.27     0.26
VBP behind VDD                                                    H         0.50     0.99
Of the VBP row, gate-line wire loads       24 fF                  M                  0.39
VCP behind VDD, with VBP held                                     I less H  0.14     0.15
Switch junctions                           16 fF        0.16      G         0.14     0.14
Reference's 20 MOhm                                     0         F         -0.02    -0.02
Element-net wiring to VDD                  384 fF       3.60      J                  3.59
Element-net wiring to VSS                  1344 fF      -3.39     K                  -3.41
Element-net wiring, both                                0.21      L                  0.18
Remainder, the peak of run N                            0.15      N         0.19     0.24
Sum of the rows, without M, J and K                                         3.20     3.91
=========================================  ===========  ========  ========  =======  =======

Before rounding, the rows add to 3.20 LSB against the 2.99 LSB of run A
at ee91105, and to 3.91 against 3.72 LSB at c99a9b5, 0.21 and 0.19 LSB
too much. The load of the overlap on VCP is counted twice. Run D also
lowers VDD - VBP at the end of the edge from 0.19 to 0.13 mV, so part of
its 0.27 LSB is in the rows of runs H and I as well. Without that row
the parts fall 0.06 and 0.07 LSB short of the total. The displacement
paths do add, because runs B, D and G made together lower the peak at
ee91105 by 2.355 LSB against 2.357 LSB for the three single runs.

Run B leaves the gate-edge part of each drain junction (11 fF in all),
so it measures 1.13 LSB against 1.12 LSB estimated for the 120 fF that
it removes. The overlap charge (run E) matches its estimate of 510 times
0.175 fF. The reference's 20 MOhm moves the settled level by 0.38 LSB
(15.0 nA more reference current) and the peak not at all, because that
change reaches the output only through the master and the VBP filter,
after the edge. It lowers the figure of the falling edge by as much
(2.61 against 3.00 LSB in run F). The remainder is estimated at about
0.15 LSB, most of it the drain junctions' gate-edge part (0.10 LSB) and
the off switches' gate overlap to their gates at VDD (0.04 LSB). At
c99a9b5 the gate lines' wire loads to VSS give 0.39 LSB of the larger
VBP row, and the two terms of the element-net wiring, 3.59 and
-3.41 LSB, leave 0.18 LSB. The wire loads of the IREF pin and of the
output were not split, and VCP was not held alone, because a held VCP
drives current into the IREF pin through its filter and moves the
master.

The displacement paths alone miss the 2 LSB stretch row. With both gate
lines held to VDD (run I) the peak is still 2.34 LSB at ee91105, so no
filter size reaches 2 LSB. The three filter attempts agree, with the
first cut's large VBP filter at 2.751 LSB at slow_cold, the largest VCP
capacitor at 2.94 to 2.97 LSB and an extreme VBP filter of 73 um square
with 200 um of rppd, outside the range change's row, at 2.63 LSB. The
first cut's row stood in signoff/pending with its figure at the chosen
sizes, 3.033 LSB at slow_cold (``signoff run signoff/komid8.toml`` at
commit 2049cbe, with R_b at 58.5 um, against 3.025 LSB in the table
above at 64 um), and the structure of note 5.10 meets it. Shared drains between pairs of slices would halve the drain
junctions and save at most about 0.6 LSB.

With the estimated wire loads the first cut reads 3.72, 3.78 and
3.57 LSB at tt, slow_cold and fast_hot (``signoff sim
signoff/komid8.toml supply_step --corner tt``, ``--corner slow_cold``
and ``--corner fast_hot`` at commit c99a9b5). Its margin of 0.22 LSB
rests on two wiring terms of 3.6 and -3.4 LSB cancelling, and about
23 fF (6 %) more from the element nets to VDD would use it up. Because
each element net of a drawn array runs across the whole array, the
structure cannot be relied on to meet 4 LSB once drawn, so the cascodes
move beside the switches.

5.6 Walk of the whole DAC against the element sums
--------------------------------------------------

``make komid8-walk`` runs the linearity bench without mismatch at the
corner CORNER (tt unless given) for the sums, then walks all 256 codes
of each range on the whole DAC (crossings/komid8_walk.sp through
crossings/komid8_crossings.toml, 300 ns a code into the bench load
from the operating point at code 0, which solves without the leak
paths of note 5.1), and tools/komid8_walk.tcl compares each code with
its sum in the nominal LSB of the sums' own IREF. It writes the
per-code table to build/komid8_walk/CORNER/table.txt and ends with
status 1 when a code is more than 0.02 LSB off.

A first walk of codes 120 to 135 with the former 1 TOhm shunt on every
node read 0.036 to 0.039 LSB above the sums, the shunt's static shift
of note 5.1, which is why the walk starts each range from code 0
without it. Scratch walks around the 127 to 128 carry read within
0.0003 LSB of the sums at 300 ns and at 1 us a code, so 300 ns is kept.

The first cut's walk at tt (commit e746824, 39 min 12 s on one core)
read at most 0.0067 LSB, at code 255 of the high range. The structure
of note 5.10 was walked at tt and at slow_cold (``make komid8-walk
CORNER=tt`` and ``CORNER=slow_cold`` at commit 71a2463, whose netlists
are those of run N, 21 min 18 s and 20 min 19 s on one core each, side
by side). The following table gives the largest difference of each
range.

==========  ==========  ===================  =====  ================================
Corner      Range       Largest difference   Code   Walk and sums at code 255
==========  ==========  ===================  =====  ================================
tt          low         0.00031 LSB          255    64.44442 uA and 64.44450 uA
tt          high        0.0020 LSB           255    257.6331 uA and 257.6351 uA
slow_cold   low         0.00090 LSB          253    64.29572 uA and 64.29594 uA
slow_cold   high        0.0033 LSB           254    257.0513 uA and 257.0546 uA
==========  ==========  ===================  =====  ================================

Every code of both ranges is within the 0.02 LSB target at both
corners, so the element sums stand for the settled codes of the whole
DAC. In the high range the walk falls below the sums as the output
rises (at tt -0.00004 LSB at code 127 and -0.0020 LSB at code 255),
a third of the first cut's fall, and its cause was not traced further.
fast_hot was not walked.

5.7 Decoder reference and planted fault
---------------------------------------

rtl/komid8_decoder.sv sets T[k] = D >= k for k from 1 to 15. The
Icarus testbench takes the expected outputs from (1 << code) - 1 and
compares with !==, so an x or z output counts as a mismatch.
benches/komid8_yosys.tcl counts Yosys's own warnings and leaves out
ABC's note that the network is combinational, which every logic-only
design gives and which Yosys's closing count omits. Yosys maps the
decoder to 22 cells (11 AND and 11 OR gates). The two RTL benches name
no cell, because sign-off rejects a command bench with a cell whose
command never reads the netlist. tests/rtl_tests.tcl checks both scripts
on the reference, on a copy with T5 and T6 exchanged and T15 undriven
(18 mismatches), on a copy with an implicitly declared net (one
warning), and on a missing source, for which each script must exit 1.

tests/faults/komid8_decoder_swap.patch makes the T5 and T6 output
inverters drive each other's output. ``signoff sim signoff/komid8.toml
decoder --corner tt`` on a patched copy prints off_table = 2 (T5 low
and T6 high at code 5). That run was first voided, because T6 then
never crosses on two edges and a failed measure voids a run, so the
crossing measure t_out is the bench's one may_fail entry.

5.8 Whole-DAC benches
---------------------

The whole-DAC benches follow KOMID's of the same name, with the same
fixture, pins through 1 kOhm with 1 ns edges, the load current read in
the resistor and IREF out of the pin. They solve with KLU, which gave
the same figures (supply step 3.02458 against 3.02462 LSB at slow_cold,
function readings equal to six digits at tt) with a third of the
factor time. Each measure starts from a value that the circuit cannot
give and is checked before a figure is printed.

The settle bench runs 127 to 128 and back with the pins aligned, then
the same pair with the MSB pins 0.2 ns apart. Every order of D4 to D7
switches 15 segment edges, and what differs is how far the code swings.
With D7 last the decoder passes through code 0 on the way up and
through full scale on the way down. That order read 28.5 ns and a glitch
of 7.09 LSB at tt against 24.4 ns and 5.15 LSB with D7 first, so the
bench keeps D7 last.

The waveforms below come from a scratch copy of the run folder of
``signoff sim signoff/komid8.toml settle --corner tt`` at commit 2a695aa
with T1 to T15, the gate pairs, the element nets, VCP and VBP saved. The
copy reads the bench's own figures (27.995 ns and a glitch of 6.73 LSB
with the pins skewed). Times run from the start of the first pin's 1 ns
edge, so a pin crosses mid-supply 0.5 ns after its edge starts. With the
pins aligned, segment 8's pair changes at 1.24 and 1.31 ns and the bit
pairs at 1.40 to 1.42 ns. The load current dips 0.09 LSB below code 127
at 1.27 ns on the way up, rises 0.02 LSB above code 128 on the way
down, and settles with the load's own 10 ns.

With the pins skewed on the way up, D6, D5, D4 and D7 cross mid-supply
at 0.50, 0.70, 0.90 and 1.10 ns, so the pins stand at code 0 for
0.2 ns. The decoder spreads that over its outputs. T1 to T7 fall between
1.12 and 1.48 ns and rise again between 1.70 and 1.84 ns, each low for
0.31 to 0.72 ns and down to within 0.04 V of VSS. T1 falls last and is
low for the shortest time, 0.31 ns, down to 0.03 V. Segments 1 to 7 all
switch fully to the dump and back: each GP rises to 3.41 to 3.42 V, each GN
falls to -0.08 V, with GP above mid-supply for 0.24 to 0.66 ns. Their
element nets dip 64 to 75 mV and then rise 28 to 30 mV, and T8 rises at
1.63 ns. The load current falls 6.73 LSB below code 127 at 2.06 ns,
about 50 fC beyond that level, while VCP moves 0.25 mV at most and VBP
less than 2 uV. On the way down the code passes through full scale
instead. T9 to T15 rise between 1.00 and 1.39 ns and fall between 1.72
and 1.75 ns, segments 9 to 15 switch fully to IOUT and back, and the
load current rises 6.68 LSB above code 128 at 2.00 ns (49 fC). The
glitch is the pins' skew seen through the decoder, not a disturbance of
the gate lines.

The function bench ramps VDD from zero in 10 us with no operating
point, walks the reduced code set of the low range from 12 us at 250 ns
a code, raises RANGE at 23.5 us, holds it 10 us and walks the high
range, 45 us in all. Doubling the hold moved no reading by more than
0.016 LSB at tt, so 250 ns is kept. The run's time goes into the code
changes, about 90 time points each, not into the holds, and it takes
about 9.5 minutes a corner. A 50 ns step limit stopped the power-up at
slow_cold with a time step too small on a master slice's inner node,
so the deck keeps 20 ns and reltol=1e-4.

The compliance bench forces IOUT from 0 V to 1.5 V at code 255 in the
high range and refuses a sweep of fewer than 16 points or a full scale
outside 24 to 27 x IREF. KOMID's own deck reads the output as
-i(vout), which is negative, and its spread figure does not care, so it
is left as it is.

5.9 Wire loads until drawn
--------------------------

Every KOMID8 netlist carries estimated wire loads as the kit's
cparasitic capacitors, each with its reason beside it. They come from
KOMID's extractions, whose floor plan KOMID8 follows, and from route
lengths at 0.1 fF/um where KOMID has no counterpart. The following
table gives the sources.

=============================  ==========================================  ==========================
Net                            KOMID's extracted figure                    KOMID8 estimate
=============================  ==========================================  ==========================
source nets S1..S15, SB0..SB3  396 fF of bit-net wiring for 126 slices     3.1 fF a slice to VDD,
                               (komid_array.toml)                          1 fF to VSS, 5 fF to VDD
                                                                           from the array's edge
element nets C1..C15, B0..B3   switch stubs 1.6 fF, 0.35 fF of it to VDD   0.35 fF to VDD, 1.3 fF to
                               (komid_steer.toml)                          VSS
VBP, VCP                       3.0 and 4.8 fF to VSS in the macro          VBP 8 fF in the array and
                               (komid_top.toml)                            1 fF riser, VCP 5 fF
VBPM, IREF, RANGEB             2.5, 4.1 and 7.4 fF to VSS in the macro     2.5, 4 and 8 fF
master source nets SF, SS      switched drains 0.46 fF to VSS, 9.9 fF to   13 and 40 fF to VDD, 1
                               VDD for 15 slices                           and 2 fF to VSS
IOUT                           22.9 fF in the macro, 10.1 fF of it in the  30 fF in the switches,
                               switches                                    13 fF to the pin
T1..T15, E0..E3                none                                        10 fF, the longest route
GP, GN                         none                                        3 fF each
=============================  ==========================================  ==========================

The loads were first put on the first cut's structure, so that the
change of note 5.10 is measured against a loaded baseline. The
following table gives each row's worst figure over tt, slow_cold and
fast_hot without the loads (run K, ``signoff run signoff/komid8.toml``
at commit 2049cbe) and with them (run B, the same command at commit
c99a9b5, 11 min 22 s on four cores). The linearity rows are the worst
of 30 samples, and their figures are DC points that no capacitance
moves.

===================  =======  ======================  ======================
Row                  Limit    Without loads (K)       With loads (B)
===================  =======  ======================  ======================
function             0.5      0.058 (slow_cold)       0.058 (slow_cold)
dnl_low, dnl_high    0.5      0.224, 0.134            0.224, 0.134
inl_low, inl_high    0.75     0.339, 0.201            0.339, 0.201
compliance           0.5      0.0028                  0.0028
settle               100 ns   8.6                     9.1
settle_skew          100 ns   31.9                    31.8
supply_step          4        3.03 (slow_cold)        3.78 (slow_cold)
supply               600 uA   268.1                   268.1
range_settle         4 us     3.50 (fast_hot)         3.51 (fast_hot)
===================  =======  ======================  ======================

The supply step rose from 2.91 to 3.03 LSB to 3.57 to 3.78 LSB, less
than the 3 to 3.5 LSB that scaling KOMID's wiring to VDD-following
metal predicted. The element nets rise 65 mV while VDD rises 0.3 V, so
their estimated 1.22 pF to the VSS shield takes back most of what their
0.38 pF to VDD-following wiring adds, as KOMID's shield did (note 1.4).
A first set of estimates (commit ade1e0d) took KOMID's guesses from
before its macro was drawn for the routes between blocks (VBPM 20 fF,
IREF 10 fF, VBP and VCP 5 fF) and put the master's switched drains over
VSS (40 fF), and it read 4.48 LSB at tt. KOMID's extracted macro holds
2.5, 4.1, 3.0 and 4.8 fF on those nets and runs its switched drains
over VDD, which replaced them at commit c99a9b5.

5.10 Cascodes beside the switches
---------------------------------

The array now holds the 510 source devices alone. Each element's
source drains join on a source net (S1 to S15, SB0 to SB3), which sits
one cascode VSG above VCP and so follows VDD, and its wiring is
estimated over VDD metal. Each element's cascode sits beside its
switch pair in komid8_cascode, at KOMID's high-range slice density of
2 uA/um: 8u/0.5u in four fingers a segment, 4u, 2u, 1u and 0.5u for the
bits, 127.5 um in all against 510 um. komid8_steer holds the cascodes
and the switch pairs, and the element nets C1 to C15 and B0 to B3 are
short nets inside it. The cascodes are a block of their own so that
the linearity bench can hold the element nets at the switches' source
voltage. The output switches' n-wells stay on VDD.

The master's 80 source devices now drain onto two nets, SF for the 20
fixed slices and SS for the 60 switched ones, each with one group
cascode at the same density (5u/0.5u and 15u/0.5u), so that the
master's source devices see the array's drain voltage. At four times
the cascode density the cascode's VSG and its saturation voltage rise,
and with R_b at 58.5 um the fixed source devices' least margin at ss,
125 C with bcs resistors in the high range fell from 0.052 V to
-0.012 V (73 um, no mismatch). The following table gives the
structures tried, each from ``signoff sim
crossings/komid8_crossings.toml master --corner ss_bcs_hot,ff_wcs_hot
--samples 30 --schematic`` and ``signoff sim signoff/komid8.toml
supply_step --corner tt,slow_cold,fast_hot`` on scratch copies of the
tree that became commit c636278. The margins are the least of 30
samples of the fixed source device in the high range (ss_bcs_hot) and
of the binding cascode in the low range (ff_wcs_hot).

=================================  ======  ==========  ==========  ============
Range switch                       R_b     Source      Cascode     Supply step,
                                                                   slow_cold
=================================  ======  ==========  ==========  ============
3u/0.4u at the switched cascode's  73 um   -11.5 mV    57.9 mV     not run
drain (no mismatch)
3u/0.4u between the switched       85 um   22.2 mV     20.4 mV     1.66 LSB
sources and their cascode
12u/0.4u at the drain              84.5    20.6 mV     20.1 mV     1.84 LSB
                                   um
3u/0.4u at the drain (chosen)      82.5    14.3 mV     16.2 mV     1.66 LSB
                                   um
=================================  ======  ==========  ==========  ============

A switch between the switched sources and their cascode takes its drop
out of the switched source devices' margin, which the low range leaves
wide, but it left the node between switch and cascode without a DC
path in the high range, where both are off, and the high-range
operating point of the linearity bench failed. The switch went back to
the cascode's drain. There its drop comes out of the switched
cascodes' margin, and a 12u switch, with a quarter of the drop, ties
VBPM to RSEL (at VSS in the low range) through four times the overlap,
which cost 0.18 LSB of supply step. The chosen 3u switch and 82.5 um
of R_b (about 43 kOhm, 0.43 V at tt) keep a least margin of 14.3 mV,
which is 5.8 times the 2.45 mV sigma of that margin's spread, so the cascodes
keep four times the slice density, and the supply step does not pay
for a lower one. The group cascodes' shared drains halve the spread
against the first cut's slice cascodes (4.6 to 5.2 mV). Cascodes in
1u fingers throughout (8u as eight fingers, the master's as five and
fifteen) were tried for a closer match of VSG between master and array:
they lowered the high-range gain error at fast_hot from 0.063 % to
0.046 % but took the switched cascodes' least margin to 9.8 mV, and
were not kept.

5.11 Supply step in both ranges
-------------------------------

The following table gives the supply step of the new structure at
each corner, from run N (``signoff run signoff/komid8.toml -j 5`` at
commit 3d58e5d, 7 min 31 s on five cores). In the low range the output peaks at the end of
the rising edge, about 0.5 LSB above its level just after the edge,
and that part is displacement current of the element nets and
switches. It then stays about 0.7 LSB above the settled level for
about 0.2 us and relaxes with a time constant of about 0.5 us to the
reference's static 0.39 LSB. In the high range the filters are
bypassed, the edge adds little, and the peak is a hump about 0.3 us
after the edge.

==========  ========  =========  ========  ======  =======
Range       tt        slow_cold  fast_hot  Row     Stretch
==========  ========  =========  ========  ======  =======
low         1.553     1.660      1.416     4 LSB   2 LSB
high        1.101     1.118      1.061     2 LSB   1 LSB
==========  ========  =========  ========  ======  =======

The hump is the bench reference's 50 fF. During the edge the IREF
pin's capacitance to VSS draws about 160 nA, which comes out of the
VCP capacitor, so VCP falls 3 to 4 mV behind VDD (read in a copy of
the tt run with VCP, VBP, VBPM and the pin saved). That charge is then
made up through R_b out of the master, whose VSG rises by up to
0.47 mV in the high range, and the array copies it. A larger VCP
capacitor spreads the same charge over a longer time, and a weaker
bypass of the VBP filter filters the master's hump, but both slow the
range change. The following table gives the three attempts at the
high range's 1 LSB stretch row, each on a scratch copy of commit
c636278 with ``signoff sim signoff/komid8.toml supply_step range_step
--corner tt,slow_cold,fast_hot``, worst corner each.

==========================================  =============  ===============
Filters                                     High range     Range change
==========================================  =============  ===============
VCP 62 um, VBP bypass 4u (chosen)           1.118 LSB      3.497 us
VCP 68 um                                   1.035 LSB      3.673 us
VCP 73 um (8 pF, one device's largest)      0.973 LSB      3.844 us
VBP bypass 1u                               0.980 LSB      3.797 us
==========================================  =============  ===============

The filters stay as they were. The range change's 4 us row comes
before the stretch row, and the attempts that meet the stretch leave
it 4 to 5 % of margin at fast_hot, with the crossings still to come.
The stretch row stays in signoff/pending with 1.118 LSB (run N). The VCP
capacitor no longer holds the cascodes' overlap charge, which is a
quarter of the first cut's, and is now set by the range change and the
reference's pin charge.

5.12 Compliance at a partial code
---------------------------------

The output switches' n-wells stay on VDD. With the wells on the
element nets, an off output switch at a partial code would have its
p+ drain at IOUT forward-biased whenever the output sits above its
element net. The compliance bench now forces the output from 0 V to
1.5 V a second time at code 127 in the low range, where the
output-side switches of segments 8 to 15 are off with IOUT on their
drains, and row compliance_partial holds the spread of the output
current to 0.5 LSB at every corner. It reads 0.0006 to 0.0025 LSB (run N).

5.13 Gain at fast_hot
---------------------

The function row reads 0.15 LSB at fast_hot against 0.04 LSB in the
first cut, a gain error that grows with the code to 0.151 LSB at
code 255 of the high range, 0.06 % of full scale. The linearity bench
without mismatch reads the same, 0.063 % at fast_hot against 0.010 %
at tt (``signoff sim signoff/komid8.toml linearity --corner
tt,slow_cold,fast_hot --samples 0``). The array's source devices sit
close to saturation at fast_hot in the high range (about 40 mV of
least margin in the master), where a few mV of difference between the
master's and the array's cascode VSG moves their current. Cascodes of
one finger width took the error to 0.046 % (note 5.10), and the rest,
which the cascodes' different drain voltages would give, was not
traced. It is within the 3 % full-scale rows and the 0.5 LSB function
row.

5.14 Operating point of the high range under KLU
------------------------------------------------

Without the global shunt, the supply-step bench's operating point in
the high range failed at tt with KLU, in gmin and source stepping
alike, on the new structure. ngspice's own sparse solver reaches it by
dynamic gmin stepping, and a global shunt with KLU reached it too. The
supply-step deck now uses the sparse solver, and a run of both ranges
takes about 25 s at tt. The other whole-DAC decks keep KLU, and their
points solve at every corner of run N.

5.15 Waveforms of the new structure
-----------------------------------

The settle and range-step runs of run N were read in copies of their
run folders with the gate lines, two source nets and two element nets
saved (tt for the settle bench, fast_hot for the range step). At the
aligned 127 to 128 step the load current follows the load's own time
constant of about 10 ns, the element net of segment 8 steps 12.8 mV
with a 48 mV spike for 0.5 ns, and the source nets move by 0.05 mV at
most, so the cascodes keep the switching off the long nets. VCP moves
by 10 to 60 uV and VBP by less than 1 uV. With the MSB pins skewed,
segments 1 to 7 switch to the dump and back, C1 spikes 24 mV and the
current falls 6.6 LSB below its final value at 3 ns, as in note 5.8.
In the range change both gate lines settle together with a time
constant of about 0.56 us at fast_hot: VCP moves 137 mV and VBP
125 mV from low to high range, and the error falls from 46.5 LSB at
1 us to 0.5 LSB at 3.5 us. The source net S1 sits at 3.34 V, 0.26 V
below VDD, in both ranges.

5.16 KOMID8 at the crossings
----------------------------

``make komid8-crossings`` ran every whole-DAC bench, the linearity bench
without mismatch and the master deck at KOMID's crossings (KOMID
Crossings Record, section 5, commit 6fb6f3b, whose netlists and benches
are those of run N). Every row is met at the five crossings with the
20 MOhm reference except the high range's 1 LSB stretch row, which is
missed at slow_cold, fast_hot_3v0 and ss_bcs_hot (1.06 to 1.12 LSB), as
at the corners of run N. With a 2 MOhm reference the supply step reads
3.40 to 3.46 LSB in both ranges and misses supply_step_high (2 LSB)
and both stretch rows. The output there follows the reference current,
which rises about 0.15 uA with the step, at 6.38 and 25.5 times, so the
figure is the reference's own change. KOMID's conditions of use ask
for at least 20 MOhm at the IREF pin, and the misses are left as
recorded, with no change to the design.

The range change keeps 0.070 us of its 4 us row at ff_wcs_hot
(3.930 us from high to low) and 0.087 us at ss_bcs_hot, against 0.50 us
at the corners of run N. The larger R_b of note 5.10 lengthens the
IREF node's time constant with the VCP capacitor, and the filters were
not made faster for it, because that would cost the supply step in
both ranges (note 5.11). The function row reads 0.18 LSB at
ss_bcs_hot, the gain error of note 5.13 at the crossing with the least
source-device margin.
