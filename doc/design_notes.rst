.. ==============================================================================
.. design_notes.rst
.. Design failures met on the way, with cause and fix
.. ==============================================================================

=====================
abolut design notes
=====================

1 Failures and fixes
====================

Each note below is a failure seen in a simulation of this design, its cause and
the fix now in the circuit, bench or logic.

1.1 Wordline drivers over their leakage budget
----------------------------------------------

The first driver used a header PMOS and an output PMOS of 1 um at minimum
length in series. ``block_leakage`` at ff_1v32_85c gave 27.4 nA for the 16
drivers against a budget of 20 nA. The node between the two devices settled at
1.27 V, so the stack gave almost no reduction and the output PMOS leaked as a
lone device at full drain voltage. A PMOS of 0.5 um length leaks 13 times less
than one of minimum length at that corner, while for the NMOS a longer channel
leaks more (lower threshold). Both PMOS were moved to 0.3 um length, which
gave 15.6 nA at 2 um width. The sizer then set their width to 2.73 um for the
plate settling time (note 1.4), and the 16 drivers now draw 19.3 nA
(``block_leakage``, schematic, ff_1v32_85c).

1.2 Sum-line wiring estimate above the allowance
------------------------------------------------

The first wire loads put 8 fF of strap on SL inside the array and 10 fF past it,
and ``count`` at tt_1v20_27c read 20.0 mV, which is 18.2 mV at 1.08 V and below
the 19.3 mV floor of the error budget. The strap estimate was brought back to
the plan's line of 12 fF for SL past the array, with coupling to REF (4 fF in
the array, 6 fF past it, 2 fF of coupling).

1.3 Comparator stand-in with its tail on during reset
-----------------------------------------------------

A scratch stand-in for the comparator (used only until the real one existed)
left its tail PMOS on while CMPCLK was low. The input pair then conducted during
every plate and DAC step, and its source node dragged SL after each step with a
time constant near 1 ns, so the plates took 4.5 ns to settle to 1/128 count at
ss_1v08_0c. With the tail off in reset the same run settled in 0.83 ns. The
comparator keeps its tail off while CMPCLK is low for this reason.

1.4 First sizing targets missed the settling budgets
----------------------------------------------------

The first sizer targets were 3 kOhm for each of the two series PMOS of the
wordline driver and 1.7 kOhm for the plate drivers of the 16-unit DAC group.
``settle`` at ss_1v08_0c then gave 1.81 ns for the plates against 1.5 ns and
2.16 ns for the DAC against 2.0 ns, because the first stage and the input edge
take about 0.6 ns of the window. The targets were tightened to 2 kOhm and
1.1 kOhm (queries in sizer/queries/column.toml), which gave 1.31 ns and
1.45 ns.

1.5 Leakage window opened while the gated rails were still moving
-----------------------------------------------------------------

The first whole-column leakage deck wrote the pattern with the drivers powered
and asserted PD afterwards. d_cosim holds its outputs at 0 through the
operating point, so the gated driver rails also started at VDDA. At
ff_1v32_85c the rail of row 0 fell from 1.307 V at 200 ns to 1.298 V at
400 ns, towards the 1.295 V that ``block_leakage`` finds in its operating
point, and part of the drivers' leakage came from the rails' charge instead of
VDDA. The pattern is now written in power-down, and the harness drives PDA
from the complement of the controller's output through an sg13g2_inv_1, so the
operating point is solved in power-down and every rail starts at its settled
level (1.295 V at 200 ns and at 400 ns). The post script takes the larger mean
of two successive 100 ns windows and prints their difference, which the
leakage_drift row holds to 2%. The run now reads 48.6 nA with a drift of
0.08% (``leakage``, schematic, ff_1v32_85c). The first run of the two-window
post script stopped on its own window check, because ngspice ends a run at
its stop time only to within rounding, so the check now allows 1 ps past the
last sample.

1.6 First comparator misread half-count inputs in the column
------------------------------------------------------------

With the first-cut comparator, ``transfer`` at tt_1v20_27c returned 10 of 17
codes one too high. Each wrong code came from a trial whose residue was minus
half a count (about -12 mV), where both latch outputs seemed to hover near
0.55 V for about 1.5 ns after CMPCLK rose. The comparator was then sized with
the sizer for its decision time, offset and leakage (sizer/queries/strongarm.toml).

The cause was the simulator setting, not the comparator. The whole-column
decks ran at ``xtrtol=7`` with a 0.5 ns largest step, and ngspice resolved the
latch across a single step (note 1.14). Rerun at trtol = 1 with the first-cut
comparator in today's column, ``transfer`` at tt_1v20_27c reads every code
right (schematic). The sizing stands for its other reasons, decision time at
1 mV and leakage.

1.7 Comparator energy above its budget line
-------------------------------------------

``comparator_delay`` gives 0.97 pJ for five decisions at tt_1v20_27c against
the 0.35 pJ line of the energy budget. In every decision both drains of the
input pair and the tail rise to VDDA, which fills the channel of the 6.9 um2
pair, and the reset then dumps that charge. The pair alone costs 55 to 85 fC
per decision, which is at or above the whole line. Resizing brought the energy
down from 203 fJ to 194 fJ per decision only. The whole column stays within
the specification's energy limit and its stretch (``transfer``, row energy),
so the budget line is noted here and not mended.

1.8 Comparator offset over its budget, worst at the highest supply
-------------------------------------------------------------------

The input pair holds 1.20 mV of the 1.32 mV sigma budget by construction.
The cross-coupled PMOS refer to the input at about 0.14 mV per mV, because
the integration gain is about 7, so the latch adds about 0.6 mV against the
0.5 mV budgeted. A larger cross-coupled PMOS raises its own sensitivity (8 um
gave 0.18 mV per mV), a longer input pair lowers gm/ID, and longer latch
devices slow the regeneration, so each of these made the offset worse. Only a
lower tail current helped, and only a little. At ss_1v08_0c the offset run
gives a sigma of 1.284 mV over 30 samples and 1.335 mV over 100 samples of the
same seeds (1.334 mV once the input lines float), and the row is held on 100
samples. A larger pair would take more
of the sum line's capacitance, which already misses its allowance (note 1.9).

The plan confirms the offset at ss_1v08_0c alone, where the integration gain
was expected to be lowest. The same 100-sample run at every corner shows the
opposite, as the table below gives (``comparator_offset``, schematic). The
offset grows with the supply. The likely cause, not isolated by a run, is
that the pair's source sits near VDDA while its gates stay at VRST, so the
pair runs at a higher overdrive and a lower gm/ID and the latch's share
referred to the input grows. The row now runs at every corner. At ff_1v32_85c three sigma
is 0.36 count against the 0.205 count line of the error budget, so the
comparator needs more than a resizing: a tail current that does not rise with
the supply, or a preamplifier ahead of the latch.

==============  ==============
Corner          Offset sigma
==============  ==============
ss_1v08_0c      1.33 mV
tt_1v20_27c     1.73 mV
ff_1v32_85c     2.72 mV
sf_1v08_0c      1.55 mV
fs_1v08_85c     1.58 mV
==============  ==============

1.9 Count below its floor with the input pair in inversion
---------------------------------------------------------

The first ``count`` bench stepped a cell with CMPCLK low, where the input pair
is off, and read 20.77 mV at ss_1v08_0c. The error budget's floor of 19.3 mV
holds at the decision instant, when the pair is in inversion and its gate
capacitance adds to SL. The bench now takes a second cell step with CMPCLK
high, and the count row reads that step. It gives 19.26 mV at ss_1v08_0c,
18.79 mV at sf_1v08_0c and 18.96 mV at fs_1v08_85c (``count``, schematic).
At sf_1v08_0c the sum line carries about 98 fF beyond its 47.5 units against
the 83 fF allowance: about 51 fF with the pair off (wiring, reset switches and
the pair's overlap and depletion charge) and about 47 fF more from the pair's
channel. The row stays open.

1.10 Noise estimate first read at the wrong operating point
-----------------------------------------------------------

The first ``.noise`` run of the comparator held it balanced with CLK high,
where dp and dm sit near VDDA, the pair is in triode and the gain to the
drains is only 0.018, so it gave 14 mV. The 1 kOhm feed into 560 fF was also
referred through its own roll-off. The noise bench now holds dp and dm at
0.45 V through 100 Ohm, so the pair is saturated as it is during
integration, applies the AC source at the INP pin and makes the feed
resistors silent, since the floating sum line's kT/C belongs to the reset
line of the budget. It gives 324 uV at ss_1v08_0c. ngspice also saves nothing
for a noise analysis after a save list, so the deck deletes its save list
before ``noise``.

1.11 Comparator kick not cancelled by the replica line
------------------------------------------------------

With the sized comparator the column still read 5 codes one too high in
``transfer`` at ff_1v32_85c, 3 at sf_1v08_0c and 1 at fs_1v08_85c, and ``wake``
at ff_1v32_85c read 10 for 9. Every wrong code came from a trial at minus half
a count. The waveforms showed SL rising about 10 mV more than REF in the first
100 ps after CMPCLK rose, and settling back level by the end of the decision.
The kick of the input pair is common to both lines only while both lines look
alike at that speed. The plates on SL sit behind the on-resistance of their
gates and drivers (a few kOhm for a cell, 1.1 kOhm for the 16-unit group),
while the replica plates of REF were tied to VSS, so REF was the stiffer line.
``column_threshold`` measures the input at which the comparator flips inside
the column and gave -10.2 mV at tt_1v20_27c (0.45 count). The same run with
resistors under the replica plates gave -0.35 mV, which located the cause.

The fix holds the replica plates through devices of the same on-resistance as
the plate paths, one for the 16 cell units (350 Ohm) and one for the 31.5 DAC
and half units (560 Ohm), both in cdac and sized with the sizer. NMOS holders
to VSS left 0.139 count at ff_1v32_85c and 0.056 count at sf_1v08_0c, because
at the first trial the plates on SL rest on PMOS (every DAC plate at VDDA, the
active cells through XTGP and the driver) and track the PMOS corner. PMOS
holders to VDDA bring every corner within the 0.052 count of the error budget,
as the table below gives (``column_threshold``, schematic).

==============  ================  ================
Corner          NMOS to VSS       PMOS to VDDA
==============  ================  ================
tt_1v20_27c     +0.009 count      -0.015 count
ss_1v08_0c      -0.009 count      -0.006 count
ff_1v32_85c     +0.139 count      -0.049 count
sf_1v08_0c      +0.056 count      -0.036 count
fs_1v08_85c     +0.002 count      -0.010 count
==============  ================  ================

A rerun at trtol = 1 with the replica plates tied to VSS (through a 40 um
NMOS, a scratch variant) gives -9.82 mV (-0.45 count) at tt_1v20_27c and
-13.3 mV (-0.57 count) at ff_1v32_85c in ``column_threshold``, and ``transfer``
at ff_1v32_85c reads 7 codes wrong, so the cause stands at the new settings.

1.12 Mismatch sample read low in the column
-------------------------------------------

The mismatch row runs ``transfer`` with 20 fixed-seed samples at
tt_1v20_27c. Sample 4 read 7 of the 17 sums one low, every wrong code from a
trial at plus half a count, where the latch seemed to regenerate the wrong way
although dm led dp at the start of the decision. Runs with parts of the
comparator made free of mismatch pointed at the cross-coupled pair, whose draws
in that sample are within one sigma, and suggested that the latch weighed far
more in successive decisions than the single-decision offset bench showed.

That conclusion came from the simulator setting. At ``xtrtol=7`` with a
0.5 ns largest step a decision could be resolved across one 150 ps step (note
1.14). Rerun at trtol = 1 with the same comparator, seeds and draws, samples 1
to 5 of ``transfer`` at tt_1v20_27c, sample 4 among them, read every code
right (schematic). The comparator's real offset in that sample (+5.5 mV at tt,
+11.4 mV at ff_1v32_85c) is still large, which note 1.8 and the offset row
cover. The threshold after a decision of either sign is now held by the
``comparator_history`` row.

1.13 Function run stopped once on a time step at ss
----------------------------------------------------

In the first whole run, ``function`` at ss_1v08_0c stopped at 276 ns with
"Timestep too small" and gave no figure. The same run after the replica plate
holders were added to cdac finished with every code right, and so does a rerun
at trtol = 1 (schematic). The cause was not found, and no solver option was
changed for it.

2 Run times
===========

The first whole run of ``signoff run signoff/abolut.toml`` took 11.4 minutes
on 8 cores, with 86.5 minutes of user CPU time. The table below gives the time
of every bench run by corner, with the mismatch samples of a corner counted
together. It was written by doc/cpu_table.py from the run folders of that run.
Each run is one ngspice thread, and the run had a core for each of its
parallel runs, so the times are close to CPU times. The transfer row at
tt_1v20_27c holds the nominal run and the 20 samples of the mismatch row, and
the comparator_offset row the 100 samples of its offset row. No planted fault
existed yet, so none was timed. The build and tests (``make test``) took 64 s
on a clean build, 57 s of it filling the sizer's tables at three corners.

=================  ==========================  ====  ===============  ============
Bench              Corner                      Runs  Longest run (s)  All runs (s)
=================  ==========================  ====  ===============  ============
block_leakage      ff_1v32_85c                 1     2.1              2.1
cell               ff_1v32_85c                 1     2.3              2.3
cell               fs_1v08_85c                 1     2.4              2.4
cell               sf_1v08_0c                  1     2.0              2.0
cell               ss_1v08_0c                  1     2.9              2.9
cell               tt_1v20_27c                 1     2.5              2.5
comparator_delay   ff_1v32_85c                 1     5.4              5.4
comparator_delay   fs_1v08_85c                 1     4.9              4.9
comparator_delay   sf_1v08_0c                  1     4.6              4.6
comparator_delay   ss_1v08_0c                  1     4.6              4.6
comparator_delay   tt_1v20_27c                 1     4.4              4.4
comparator_noise   ff_1v32_85c                 1     0.2              0.2
comparator_noise   fs_1v08_85c                 1     0.2              0.2
comparator_noise   sf_1v08_0c                  1     0.2              0.2
comparator_noise   ss_1v08_0c                  1     0.3              0.3
comparator_noise   tt_1v20_27c                 1     0.2              0.2
comparator_offset  ss_1v08_0c                  100   4.5              316.8
count              ff_1v32_85c                 1     5.0              5.0
count              fs_1v08_85c                 1     4.5              4.5
count              sf_1v08_0c                  1     4.9              4.9
count              ss_1v08_0c                  1     4.9              4.9
count              tt_1v20_27c                 1     5.2              5.2
function           ff_1v32_85c                 1     130.3            130.3
function           fs_1v08_85c                 1     135.3            135.3
function           sf_1v08_0c                  1     140.0            140.0
function           ss_1v08_0c                  1     71.0             71.0
function           tt_1v20_27c                 1     143.6            143.6
leakage            ff_1v32_85c                 1     51.5             51.5
leakage            ff_1v32_85c_vdd_logic_1.27  1     51.8             51.8
settle             ff_1v32_85c                 1     8.2              8.2
settle             fs_1v08_85c                 1     8.4              8.4
settle             sf_1v08_0c                  1     8.4              8.4
settle             ss_1v08_0c                  1     8.2              8.2
settle             tt_1v20_27c                 1     8.5              8.5
sizer              ff_1v32_85c                 1     25.0             25.0
sizer              ss_1v08_0c                  1     25.1             25.1
sizer              tt_1v20_27c                 1     26.9             26.9
transfer           ff_1v32_85c                 1     162.3            162.3
transfer           fs_1v08_85c                 1     155.5            155.5
transfer           sf_1v08_0c                  1     156.2            156.2
transfer           ss_1v08_0c                  1     166.8            166.8
transfer           tt_1v20_27c                 21    175.6            3347.7
wake               ff_1v32_85c                 1     51.7             51.7
wake               fs_1v08_85c                 1     48.2             48.2
wake               sf_1v08_0c                  1     45.9             45.9
wake               ss_1v08_0c                  1     56.6             56.6
wake               tt_1v20_27c                 1     49.9             49.9
all                                            166                    5463.5
=================  ==========================  ====  ===============  ============


A transfer or function run takes under 3 minutes at every corner, within the
plan's bound. The mismatch samples of ``transfer`` take 61% of the whole.
``.ci/run`` on a clean clone of the revision that carries the replica plate
holders took 12.0 minutes in all, with 86.9 minutes of user CPU time. With the
comparator's offset row at every corner (500 more short runs) it took 14.5
minutes, with 107.1 minutes of user CPU time, against the aim of 30 minutes.
