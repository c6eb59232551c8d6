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
samples.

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

The kit's W and L draws are part of the offset: in the sample that read low in
the column (note 1.12) the input pair's L draws are -5.5 and +3.0 nm at
L = 0.21 um, and their current-factor share grows with the overdrive. Even a
tail whose current did not follow the supply would leave every corner at the
ss figure, 1.33 mV, still above 1.32 mV, so the pair would have to grow as
well. Halving the sigma at ff by area alone takes about four times the pair's
6.9 um2, and its channel already loads SL by about 47 fF of the 19.3 mV floor;
the count on the drawn column is 19.34 mV at sf_1v08_0c (note 1.16), so any
larger pair puts the count below its floor. The row stays open in
signoff/pending with its figures. What is left for it is a change that does
not grow the pair, such as cancelling the comparator's offset in the reset
phase; it has not been tried.

1.9 Count read with the input pair in triode
--------------------------------------------

The first ``count`` bench stepped a cell with CMPCLK low, where the input pair
is off, and read 20.77 mV at ss_1v08_0c. The error budget's floor of 19.3 mV
holds at the decision instant, when the pair is in inversion and its gate
capacitance adds to SL. The bench then took a second cell step 8 ns after
CMPCLK rose and read 18.79 mV at sf_1v08_0c, but at that instant dp, dm and
the tail have all risen to VDDA, and the pair is in triode with no VDS, which
gives it more gate capacitance than it has at the start of integration. The
count row now reads the second step with dp and dm held at 0.45 V through
100 Ohm, so the pair is saturated as it is when the decision starts. On the
schematic column without wire loads it gives 21.86 mV at tt_1v20_27c,
20.09 mV at ss_1v08_0c, 23.54 mV at ff_1v32_85c, 19.69 mV at sf_1v08_0c and
19.87 mV at fs_1v08_85c (``count``). Note 1.16 gives the drawn column.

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

1.14 Latch decisions resolved across one time step
--------------------------------------------------

The whole-column decks ran with ``set xtrtol=7`` and a 0.5 ns largest step.
ngspice lowers trtol to 1 by itself only in decks that hold XSPICE devices,
and with trtol at 7 the truncation-error control let a StrongARM decision be
resolved across a single step of about 150 ps. Mismatch sample 4 of
``transfer`` at tt_1v20_27c read 7 codes low at those settings and every code
right with xtrtol removed. Every bench now takes trtol = 1 from the
configuration's [spice] options, no deck sets xtrtol, and every transient
gives its own largest step. The ``comparator_history`` bench makes a +20 mV
decision and then bisects the threshold of the next decision, and again after
-20 mV; its row holds the difference within 0.5 mV (0.126 to 0.297 mV over
the five corners, schematic comparator). Section 3 records the halved-step
reruns.

1.15 Leakage figures without the bit-line pins
----------------------------------------------

The leakage rows took the VDDA current alone, while the harness fed BL and
BLB from the bench supply, so the current into the cells' write ports was not
counted: 8.50 nA at ff_1v32_85c beside 48.60 nA on VDDA. The harness now
senses BL and BLB, and the leakage figure is their sum, 57.10 nA, with
70.68 nA when VDDD sits 50 mV below VDDA (``leakage``, schematic column).

1.16 Drawn column: coupling between the column's lines
------------------------------------------------------

The first drawn column passed DRC and LVS, but its extracted netlist missed
four rows. Its six unit columns alternated SL and REF, so that every SL unit
had a REF strap on each side, and the TopMetal1 straps, 2 um thick and
1.68 um apart, coupled SL to REF by 36.9 fF of the 63.6 fF of wiring on SL.
Coupling between the two inputs counts about twice against the sum-line step,
since REF follows SL by the coupling's share. The DAC's bottom-plate lines ran
side by side on Metal4, 0.25 um apart, and coupled 21 to 33 fF to each other.
The count read 16.96 mV at sf_1v08_0c against 19.3 mV, the step of one cell
against one DAC unit 1.23 to 1.41% against 1%, the 16 plates settled in
1.97 ns at ss_1v08_0c against 1.5 ns, the DAC in 2.41 ns at sf_1v08_0c
against 2 ns, and centring reached 1.13 counts at ss_1v08_0c against 0.1.

The plate lines were mended first. Under every column the Metal4 lines now
alternate signal and VSS at a 0.42 um pitch, the buses below the array moved
to Metal2 with VSS between them, and each plate driver pair was resized for
its own net's units and extracted wiring (sizer queries cdac.XDN4 to
cdac.XDPH). Centring fell to 0.036 to 0.040 counts over the five corners and
the settling rows passed (1.36 ns and 1.89 ns at ss_1v08_0c), but the count
stayed at 16.92 mV at sf_1v08_0c and the unit step at 1.20%, since SL and REF
still coupled by 36.9 fF. Four attempts on the straps followed, each
extracted and run in ``count`` at sf_1v08_0c, the corner with the least
margin:

====================================================  ===========  ==========
Layout                                                SL wiring    count
====================================================  ===========  ==========
SL and REF columns alternating                        64.7 fF      16.92 mV
SL columns together, a VSS strap, REF columns         35.9 fF      19.07 mV
the same, straps narrowed to 1.64 um between rows     36.0 fF      (not run)
no VSS strap, no gap shields under the SL straps      30.7 fF      19.30 mV
REF columns a further 2.1 um from the SL columns      30.5 fF      19.34 mV
====================================================  ===========  ==========

With the SL columns side by side, SL couples to REF by 0.8 fF, and the unit
step sits at -0.18%. The outer column of each group now has a neighbour on one
side only. Each binary group keeps half its units in each DAC column, so every
group sees the same mix of neighbours, while the cells' column lies at the
array's edge; the unit-step row holds what that costs. The narrowed straps made no difference with the shields
in place and save 0.4 fF without them, so they stay. The VSS strap and the
shields under the SL straps loaded SL by 4.5 and 4.3 fF, while the DAC lines
that they kept from SL lie in SL's own columns, so they went. The last layout
meets every row on the extracted column (``count``, ``settle`` and
``column`` at every corner); the README's results tables have the figures:
the least count is 19.34 mV at sf_1v08_0c, the unit step -0.17 to -0.20%, and
centring 0.038 to 0.044 count. The drawn column is
41.31 x 92.53 um, 3822 um2.

1.17 Metal3 landing pads too close under the plate lines
--------------------------------------------------------

With the buses moved to Metal2, each crossing with a Metal4 line got a
0.38 um square Metal3 pad, the least area of Metal3 as a square. Pads under
neighbouring lines, 0.42 um apart, broke the 0.21 um Metal3 space (M3.b, 72
violations in the kit's deck). The pads under signal lines are now 0.2 um
wide and 0.72 um tall, which keeps the least area and 0.22 um between them,
and one Metal3 strip under each VSS line joins its vias to every VSS bus.

1.18 Replica line out of step with the resized DAC drivers
----------------------------------------------------------

On the drawn column with the SL columns side by side and the resized DAC
drivers, the comparator flipped at +0.137 count at tt_1v20_27c and +0.107 to
+0.137 count over the five corners against the 0.052 count of the kickback
line (``column_threshold``, extracted column). The 16-unit plate driver now
holds its plate through 595 Ohm, where the replica holder XRPD had been
scaled from the first 1.1 kOhm driver to 560 Ohm, so the plates on SL answered
the comparator's kick faster than those of REF, and REF rose further. Without
the Metal5 gap shields under the REF straps as well, REF lost 4.8 fF to VSS
and the threshold rose to +0.160 count at tt_1v20_27c, so the shields stay
under REF. XRPD at 360 Ohm, the DAC's plate time constant of 176 ps over
31.5 units and the 180 fF of drawn RPD wiring, gave +0.040 count at
tt_1v20_27c and +0.037 count at ff_1v32_85c; at 300 Ohm the five corners lie
between -0.013 and +0.005 count (``column_threshold``, extracted column), and
that is the size now.

1.19 DAC drivers over the converter's leakage line
--------------------------------------------------

The plate drivers resized for the drawn wiring (note 1.16) leak twice as much
in power-down. ``block_leakage`` at ff_1v32_85c gives 16.39 nA for cdac
against 8.5 nA with the first drivers, and the converter line (DAC drivers,
reset switches and comparator) reads 27.16 nA against its 20 nA, and 27.61 nA
with the larger replica holder of note 1.18. In power-down
the DAC plates rest at VDDA, so the NMOS plate drivers are off with the full
supply across them; the kit's lv NMOS at that corner leaks 1.88 nA per um at
L = 0.13 um and more at longer L (5.4 nA per um at 0.2 um), so a longer device
does not help. The half unit's plate rests at VSS, where its 0.83 um PMOS
driver is off and leaks 4.26 nA per um. Attempts, each an operating point of
cdac alone in the power-down state of ``block_leakage`` (scratch decks):

==============================================================  ======================
Change                                                          cdac leakage
==============================================================  ======================
as drawn                                                        16.83 nA
every driver and first stage scaled by 0.8, 0.6, 0.5            14.11, 11.50, 10.22 nA
half-unit PMOS driver at L = 0.3 um, 2.0 um wide                14.09 nA
NMOS footer of 4 um under the plate drivers, off in power-down  8.89 nA
the footer and the half-unit PMOS at L = 0.3 um                 7.85 nA
==============================================================  ======================

The line leaves cdac 9.2 nA beside the reset switches (4.20 nA) and the
comparator (6.58 nA). Scaling the drivers cannot reach it before the DAC stops
settling in time, since even half the widths leak 10.2 nA. A footer switched
off in power-down meets it in the block, but it needs the power-down signal
in cdac, and every trial's plate current would then pass through one shared
source node that moves by about 0.4 V at the 16-unit edge, which the settling
rows have not seen. The converter line stood open in signoff/pending with its
figure until the footer was tried in the column (note 1.29).

1.20 Mismatch sample stopped on a time step at the start
--------------------------------------------------------

On the drawn column, mismatch sample 6 of ``transfer`` at tt_1v20_27c stopped
at 0.847 ns with "Timestep too small ... trouble with node vrst" and gave no
figure, so the mismatch row could not be measured. Nothing switches near that
time, and the stop did not move when VRST's capacitance was raised from 5 fF to
100 fF, its source resistance lowered to 900 Ohm, the Newton iteration limit
raised or the largest step set to 0.45 ns. It depends on the sequence of steps
that the run starts with: a print step (the first argument of ``tran``) of
0.2, 0.3 or 0.4 ns instead of 0.5 ns, a largest step of 0.25 ns, Gear
integration, trapezoidal damping of xmu = 0.49, or d_cosim made reversible
each let the run go on. The last three change the solver or the co-simulation
and were only diagnostic; d_cosim must stay irreversible, since the Verilog
simulation cannot be run back. ``transfer`` now runs with a print step of
0.1 ns and the same 0.5 ns largest step. Sample 6 then runs through with
every code right (scratch run of the same deck). The cause inside ngspice was
not found; the other whole-column decks keep their print step of 0.5 ns.

1.21 Gated-rail row not measured at the release
-----------------------------------------------

The first run of ``make halve-step`` left the wake_rails_discharged row
unmeasured: signoff judged the printed 0.68 mV at tt_1v20_27c too small against
the row's 100 mV limit to be in mV, and asked for the figure to be marked as
printed. The post script prints gated_rail_mv in mV, and the gated rails sit
within a few mV of VSS at the release (0.04 to 40 mV over the five corners in
the CI run), so the wake bench now lists gated_rail_mv under as_printed; the
row and its limit are unchanged. The same run stopped ``make halve-step``
after its first half, since make ends a recipe at the first failing command;
the target now runs both halves and fails only when a figure is missing from
either.

1.22 Noise integral ending short of its band
--------------------------------------------

The comparator's noise sweep first ran from 1 kHz to fstop at 20 points a
decade. ngspice integrates the noise up to the last point of the sweep, which
need not fall on fstop, so the band's top was not where the deck put it, and
its bottom left out the noise below 1 kHz. The sweep now starts six decades
below fstop and ends 0.01% past it, so a point lands on fstop. No figure of
the first sweep was kept.

1.23 SAR control timing checks not found or on the wrong edges
----------------------------------------------------------------

``set_clock_gating_check`` found no gating check at the CMPCLK gate, because
OpenSTA infers one only where a register inside the block is clocked by the
gated clock, and CMPCLK only leaves the block. A pair of ``set_data_check``
constraints from the gate's CLK pin to its enable pin stands in. They first
came out on the wrong edges (-3.08 ns, against a fall 2.5 ns before the
launch), and a multicycle setup of 1 with a hold of -1 puts them on the next
fall and the launching rise. Written with ``-to`` the gate pin, the multicycles
gave "STA-1551: not a valid endpoint" at every stage, so they are written with
``-through``. Before the clock tree was built, RSTL, which leaves the
falling-edge register, missed the 2.0 ns output budget by 0.074 ns; it now has
a budget of its own of 1.5 ns, 1 ns after the falling edge.

1.24 Reset test that passed faulty copies
-----------------------------------------

The first reset test saw every output bit unknown through Icarus's
``$isunknown`` on an element of an array of vectors, and once that was read
from a local copy, it passed copies whose registers had no reset: with clock
edges ahead of the assertion, ``if (!rst_sync_n)`` on an unknown takes the
else branch and clears the registers. RST_N is now asserted before the first
edge, and copies with VALID or cmp_en left out of the reset, or with
synchronous resets, report 2, 2 and 66 unknown outputs in scratch runs.

1.25 Icarus limits met by the logic bench
-----------------------------------------

Icarus 13 rejects queues of structs and returns 1 from ``$isunknown`` on a
concatenation of known values, so the logic bench's first scoreboard did not
compile and its unknown-output monitor reported every change. The scoreboard
now keeps three queues side by side, and the monitor takes the reduction XOR of
the outputs, which is unknown when any bit is.

1.26 Sizer noise queries without an answer
------------------------------------------

With flicker noise in the table, only 172 of the agreement bench's 200 random
queries had an answer, because their noise limits were drawn from the white
noise alone. They are now drawn from the total. The first ``.noise`` fill
wrote no spectrum, because the deck's save list left out
``onoise_spectrum``; every noise plot is now appended to one raw file. A
scalar look-up took 68 us, 40 us of it in numpy's range checks, and a scalar
path brings it to 9 to 16 us; that path also rejects a NaN input, which had
passed the range check.

1.27 Model count taken far from the MAC's levels
------------------------------------------------

The model's first count came from one cell step 14.5 counts below VRST, read
4.5 ns after its edge. The model row then read 0.030 count at tt_1v20_27c but
0.267 at ff_1v32_85c, over its 0.25. At ff, SL near 35 mV drifts down by about
0.13 mV/ns while the comparator's input pair settles, and the drift entered
the step. A step at VRST does not serve either, because SL's capacitance
changes as SL passes REF and a step there is 0.6 to 0.8% smaller than the
MAC's steps below REF. The count now comes from a step 6.5 counts below VRST,
and every step of the block run is read 2.45 ns after its edge, as the MAC
phase is read; the row then read 0.0071 at tt_1v20_27c and 0.018 at
ff_1v32_85c (model bench, extracted column).

1.28 Model decks stopped or decided wrongly
-------------------------------------------

Three faults of the model's decks were met. At ss_1v08_0c the line deck
stopped at its last time point with "Timestep too small" under the
trapezoidal rule, whatever stop time was tried, so the four model decks use
Gear integration (their figures moved by about 15 uV). At sf_1v08_0c the
decision deck moved its input 0.3 ns after CLK rose, before a 1 mV decision
had formed, and the decision came out wrong; the input now moves 1.5 ns after
the edge. In the MAC deck a reset of 0.5 ns between sums let the previous
sum's plate return (up to 15.5 counts) carry into the next, a slope error of
about 2%, so RSTL stays closed for 2.5 ns between sums. ngspice reports a
missing vector as a warning and exits with 0, so the bench's log check now
fails on that warning. Icarus 13 returned 14 for ``$countones(a & b)`` where
the answer was 4, and marked known vectors unknown through ``$isunknown`` of a
concatenation, so the model forms the product in a variable first and tests
unknowns by the reduction XOR.

1.29 Converter leakage met with a power-down footer
---------------------------------------------------

Note 1.19 left the converter's leakage line open because a footer under the
DAC's NMOS plate drivers threatened the settling rows. It was tried in the
column's netlist, with an inverter of PDA driving the footer's gate, the
half-unit PMOS at 0.3 um length, and ``block_leakage`` at ff_1v32_85c and
``settle`` at ss_1v08_0c run on each variant (scratch copies):

===============================================  ==========  ==========
Variant                                          converter   dac_settle
===============================================  ==========  ==========
as before, no footer                             27.61 nA    1.49 ns
footer 8 um, half-unit PMOS as before            24.00 nA    1.81 ns
footer 4 um, half-unit PMOS 2.0 um at 0.3 um     19.62 nA    2.09 ns
footer 5 um, half-unit PMOS 2.0 um at 0.3 um     20.08 nA    1.98 ns
footer 4 um, XDN4 2.0 um, half PMOS 2.0 um       19.70 nA    1.63 ns
===============================================  ==========  ==========

The footer's width trades leakage against the 16-unit edge, but the edge was
held by XDN4 more than by the footer: widening XDN4 from 1.52 to 2.0 um took
the settling from 2.09 to 1.63 ns for 0.08 nA. cdac now has a 4 um footer
(about 200 Ohm at ss), XDN4 at 1.94 um (sizer query for 452 Ohm) and the
half-unit PMOS at 1.66 um and 0.3 um (the same 3.2 kOhm); with those sizes
``block_leakage`` gave 19.56 nA and ``settle`` 1.68 ns at ss_1v08_0c, both
unchanged to 0.05% with the largest step halved, and ``column_threshold``
at tt_1v20_27c a kickback residue of -0.0022 count. The margin to the 20 nA
line is 0.44 nA at ff_1v32_85c. The row left signoff/pending, and the whole
CI run of section 2 gave the same 19.56 nA and 1.68 ns, with dac_settle at
1.12 to 1.68 ns over the corners and the whole column's power-down leakage
down from 65.3 to 55.2 nA. The three new devices sit ahead of the comparator
in the netlist, so the fixed-seed mismatch samples drew differently: the
in-column threshold's 20 samples at ff_1v32_85c moved by up to 0.40 count
each while the nominal kickback residue moved by 0.008 count, and their
worst went from +0.285 (3 outside 0.257) to -0.2575 count (1 outside). The
records of sections 3.1 (crossing corners) and 3.2 (every deck at half the
time step) were made before the footer and were not made again; of the
benches that hold cdac, only settle at ss_1v08_0c and block_leakage at
ff_1v32_85c were run at half the step on it.

1.30 Whole CI run over its 30 minutes
-------------------------------------

The first whole run of ``.ci/run`` with the model, logic and flow benches took
30.8 minutes on a fresh clone. The bench runs kept eight cores busy, so the
time was lost where cores stood idle: ``make test`` (82 s) ran before the
sign-off on one core, and the planted fault in the reset switches reran the
model bench at five corners two at a time while the other faults had ended,
with the bench's MAC deck and block decks run one after another (245 s). The
model bench now runs the two as chains side by side, and ``.ci/run`` runs the
tests beside the sign-off once what signoff reads is built; the next whole
runs took 25.9 and 25.4 minutes (section 2).

1.31 Settling in the model, the model at 0 and 85 C, and CMPOUT's delays
------------------------------------------------------------------------

Each plate of the column model now moves SL exponentially, with a time
constant per source from the model's line deck: the time from the source's
pin to SL within 1/128 count of its reading (the settle bench's measure),
divided by ln(step / band). At tt_1v20_27c the 16-unit group took 1.256 ns
against 1.223 ns in the settle bench, and halving the largest step moved no
settling time by more than 3 ps. The control reaches the model through the
routed delays of control_outputs.sv, made transport delays as the XSPICE
buffers of the transistor benches are, because an inertial delay swallowed
the 0.5 ns RSTL pulse between back-to-back conversions. The logic bench fails
at any CMPCLK where the plates or the DAC are more than 1/128 count from
settled. At tt the DAC was at most 0.0008 count away, and the planted fault
logic_model_dac_slow (DAC time constants doubled) left it up to 0.078 count away
with every code still right. With the line deck's parameters at ss_1v08_0c
the 8-unit group needs 1.90 ns, more than the 1.82 ns that the routed delays
leave, and the logic bench reports it 0.0105 count from settled. The settle
bench times only the 16-unit group, so this was not seen before. The row
model_temperature runs the MAC and line decks alone at 0 and 85 C, 4% less
than the whole model bench, and gave at most 0.0641 count (ss, 1.08 V,
85 C). Its ten runs cost about 24 CPU minutes on the loaded machine, about
11 on an idle one, and four of them repeat a corner's own temperature. The
flow now takes CMPOUT's input delays from a decision deck of its own, 1.3414
ns at 1 mV at ss_1v08_0c and 0.3372 ns with SL at the bottom of its swing at
ff, 1.32 V and -40 C, in place of the typed 1.55 and 0.40 ns. The setup
slack at the slow Liberty rose from 0.29 to 0.44 ns.

1.32 Routed delays inside the co-simulation
--------------------------------------------

The routed control's output delays were first applied in the RTL around
sar_ctrl inside d_cosim (a wrapper of continuous assignments with the delays
of control_outputs.sv). The transfer bench then stopped on "time reversal in
Icarus Shim VPI": Icarus had run ahead to a delayed event that ngspice then
took back by rejecting a time step, which an irreversible co-simulation cannot
undo. The delays now sit in XSPICE d_buffer models after d_cosim, whose own
delay is 1 ps, the least that it takes, and control_outputs.sv gives the same
delays to the model's benches only. tests/test_model_rtl.py holds the two sets
of figures equal.

1.33 Reset level stopping the solver
------------------------------------

In a review run, 2 of 20 fresh mismatch draws of the transfer bench at ss_1v08_0c stopped on
"Timestep too small", one at 116 ns with trouble at node vrst and one at
581 ns, so a mismatch row whose samples are redrawn could fail unmeasured.
VRST came into the IP behind its 1 kOhm source with 5 fF of wire and the
reset switches' junctions, a time constant of about 10 ps against steps of up
to 0.5 ns. The switches kick that node at each of their edges, by up to 27 mV
after start-up and 198 mV at the first reset (first 45 ns of the nominal
transfer run at ss_1v08_0c, scratch deck with VRST saved), and the
trapezoidal rule rings on a node whose time constant is far below its step.
This agrees with note 1.20, where damped trapezoidal or Gear integration
carried the draw that stopped while 100 fF on VRST, still a time constant of
100 ps, did not, and with the node that ngspice names. The IP now decouples VRST with one 1.02 pF MIM
capacitor (26 um square, over the periphery), which gives VRST a time
constant of 1 ns with its source and holds the kicks after start-up to
2.2 mV in the same scratch deck. The transfer deck returns to the 0.5 ns print step of the other
whole-column decks, and the solver settings stay the one trtol=1 of the
configuration.

The draws that stopped could not be rerun as they were, because the harness
change of section 3.9 redraws the samples. With the new harness and 5 fF,
the 20 draws of seed 2027 at ss_1v08_0c all ran through (0.1 ns print step).
With the capacitor and the 0.5 ns print step, the 20 draws at ss_1v08_0c and
at ff_1v32_85c all ran through with every code right (section 3.10).

The capacitor gives VRST a memory of the reset. When RSTL closes, SL and REF
(about 1 pF together) meet VRST some millivolts away and share charge with it,
and the 2.5 ns until the next sample edge leave about 0.5 mV of that step.
It is common to SL and REF, so no code moves and the reset residue (SL - REF
2.5 ns after closing) rose only from 2.4e-7 to 4.1e-6 count at tt_1v20_27c.
The model, which compares V(SL) alone and takes VRST as settled, moved from
0.0085 to 0.0268 count at tt_1v20_27c against its 0.25 count line. A
capacitor far below the lines' 1 pF would recover within the 2.5 ns but leave
the node stiff again, so the line is taken as it is.

1.34 Block benches over their share of the CI time
---------------------------------------------------

Three block benches took about 3,650 of the CPU seconds of the whole CI run
(section 2): ``column_threshold`` with its 20 samples at ff_1v32_85c,
``comparator_offset`` with 100 samples at five corners, and the ``column``
bench of signoff/cim_column.toml. ngspice's own counters put nearly all of it
in device evaluation at time points set by the largest step. Before any change
a run of ``column_threshold`` held 11,940 time points in 15 transients of
15 ns and loaded the deck 16 times, a run of ``column`` held 14,076 in 17
transients of 16 ns and loaded it 18 times, and in both the first 5 ns repeat
the operating point, which is the reset state. The benches now do the
following:

- ``column_threshold`` starts its timeline 4 ns earlier (RSTL opens at 1 ns)
  and moves the probe's step with ``alter``, so the deck is loaded once. The
  two range-check transients are gone. A threshold outside the range, or a
  comparator that decides the wrong way, leaves an end of the range unmoved
  and fails the run, and every search run more than 1 V of VINJ
  (0.08 count) from the threshold must end with both outputs at their rails.
  The run at the middle of the last bracket is gone as well, because SL and
  REF move linearly with VINJ while they float and the mean of the two ends'
  readings stands for it. The twelve halvings stay, since they leave
  0.0006 count at ff_1v32_85c against the 0.001 count to which the 0.257 line
  is given, and eleven would leave 0.0012.
- ``comparator_offset`` drops its two range-check transients in the same way,
  with a rail check on every run more than 1 mV from the offset. The eleven
  halvings stay, because a sigma cannot move by more than the 4.9 uV that
  each sample can, which is half the last digit of the 1.32 mV line.
- ``column`` starts 4 ns earlier, sets ACTQ and the DAC code of each sum with
  ``alter``, so the deck is loaded once, and runs at a 50 ps largest step in
  place of 20 ps, since CMPCLK stays low and no latch decides.

The table below gives the CPU time of each bench's old and new deck run side
by side on the same machine (ff_1v32_85c nominal for ``column_threshold``,
tt_1v20_27c for the others, 20 samples for ``comparator_offset``).

===================  ===========  ===========  ============
Bench                Old deck     New deck     Time points
===================  ===========  ===========  ============
column_threshold     94.3 s       52.8 s       11,940 to 7,148
comparator_offset    3.07 s       2.63 s       6,552 to 5,544
column               129.0 s      52.5 s       14,076 to 4,812
===================  ===========  ===========  ============

Every printed figure was compared between the old and new decks.
``column_threshold`` with 20 samples at ff_1v32_85c (``signoff sim``) moved
by at most 0.000004 count, the worst
sample staying at -0.2575 count, and the nominal runs at the other four
corners match the README to the digits given. ``comparator_offset`` gave the
same offset in every one of 100 samples at tt_1v20_27c, ss_1v08_0c and
fs_1v08_85c, and the same sigma at ff_1v32_85c and sf_1v08_0c. ``column``
moved no residue by more than 0.00008 count at tt_1v20_27c and fs_1v08_85c.
Its centring reads 0.0406 for 0.0405 at tt_1v20_27c and 0.0404 for 0.0405 at
fs_1v08_85c, from 0.040524 to 0.040554 and from 0.040458 to 0.040448 count.
With the step halved to 25 ps (benches/halve_step.py) no residue moved by more
than 0.0001 count at tt_1v20_27c, ss_1v08_0c and fs_1v08_85c. A 100 ps step
moved one residue at ss_1v08_0c by 0.0006 count and was not kept.

Two shorter runs were tried and not kept. A 40 ps step in
``column_threshold`` moved sample 6 by 0.0012 count. In ``comparator_offset``
a clock at 0.5 ns in place of 2.5 ns changed 10 of the 100 samples at
fs_1v08_85c by up to 1 mV, and the sigma from 1.583 to 1.555 mV. The output
latch of strongarm holds its last decision while CLK is low, and at that
corner the operating point can leave it balanced between its rails
(0.52 V on OUT and qb), from where it resolves during the delay before the
clock. Its state at the clock edge then moves the offset, so the clock keeps
its 2.5 ns delay. The latch was at a rail in the ``column_threshold`` runs
looked at (tt_1v20_27c and fs_1v08_85c nominal).

The halving record found the ``column_threshold`` figures unconverged at the
20 ps step that the deck has always had. With the step halved to 10 ps the
20 samples at ff_1v32_85c moved by up to 0.0012 count (``signoff sim`` of
the halved copy), and
the worst, sample 6, went from -0.2575 to -0.2564 count, inside the 0.257
line. At 5 ps sample 6 reads -0.2564 count again (0.00005 count from 10 ps).
The row's figure therefore did not count at 20 ps, and the deck now runs at
10 ps. The new deck at 10 ps costs 89.0 s against 98.7 s for the old deck at
20 ps, side by side on the same machine. With VRST's capacitor of note 1.33 as
well, the 20 samples at ff_1v32_85c span -0.2563 to +0.1734 count
(``signoff sim ... column_threshold --samples 20``), so the row
column_threshold_mismatch is met, 0.0007 count inside its line.

The model's MAC deck (model/mac.sp), which runs in the model bench, in the
model_levels bench and in the planted fault of the half unit, twenty times
in a whole run, moved from a 20 ps to a 50 ps largest step. It decides no
latch, and at ss_1v08_0c and 85 C no reading of SL or REF moved by more than
0.019 mV (0.001 count) when the step was halved to 25 ps. A run took 47 s of
CPU against 78 s at 20 ps on the same loaded machine.

1.35 Planted fault of the half unit no longer caught
----------------------------------------------------

The first clean-clone run with the settling model failed its planted fault
sum_line_half_midpoint_phase. With the half unit's midpoint held at VSS its
step fell to 0.15 mV, inside the 1/128-count band of 0.178 mV, and the model
bench stopped, because a step inside the band has no settling time constant.
A bench that stops gives the row no value, so the row could not fail and the
fault counted as missed. A step no larger than the band now lies within it
from its edge and the model takes it at once (time constant 0). The bench
then prints the half unit's 0.0066 count, which the row model_half_unit
fails, and the second run caught every fault (4 of 4).

2 Run times
===========

The table below gives the time of every bench run by corner in the whole run
of ``signoff run signoff/abolut.toml`` that ``.ci/run`` made on a fresh clone
with the shared folder beside it and an empty HOME, on 8 cores, on 26 December
2026 from 13:17 UTC, whose circuits, layout and benches are those here, with
the mismatch samples of a corner counted together. It was written by
doc/cpu_table.py from that run's folders. Each run is one ngspice thread,
except the model benches, which run two, and signoff kept about eight runs
going, so the times are close to CPU times but carry the slowing of a full
machine. Every deck that holds the column simulates its extracted netlist.
The transfer row at tt_1v20_27c holds the nominal run and the 20 samples of
the mismatch row, the column_threshold row at ff_1v32_85c the nominal run and
the 20 samples of its mismatch row, and the comparator_offset rows the 100
samples of the offset row. The planted faults' runs are not in the table.

==================  ==========================  ====  ===============  ============
Bench               Corner                      Runs  Longest run (s)  All runs (s)
==================  ==========================  ====  ===============  ============
block_leakage       ff_1v32_85c                 1     2.8              2.8
cell                ff_1v32_85c                 1     2.9              2.9
cell                fs_1v08_85c                 1     2.0              2.0
cell                sf_1v08_0c                  1     2.1              2.1
cell                ss_1v08_0c                  1     3.6              3.6
cell                tt_1v20_27c                 1     2.9              2.9
column_threshold    ff_1v32_85c                 21    96.6             1766.4
column_threshold    fs_1v08_85c                 1     79.5             79.5
column_threshold    sf_1v08_0c                  1     76.5             76.5
column_threshold    ss_1v08_0c                  1     81.7             81.7
column_threshold    tt_1v20_27c                 1     71.5             71.5
comparator_delay    ff_1v32_85c                 1     5.7              5.7
comparator_delay    fs_1v08_85c                 1     4.5              4.5
comparator_delay    sf_1v08_0c                  1     5.6              5.6
comparator_delay    ss_1v08_0c                  1     8.2              8.2
comparator_delay    tt_1v20_27c                 1     8.0              8.0
comparator_history  ff_1v32_85c                 1     13.3             13.3
comparator_history  fs_1v08_85c                 1     14.6             14.6
comparator_history  sf_1v08_0c                  1     15.8             15.8
comparator_history  ss_1v08_0c                  1     14.4             14.4
comparator_history  tt_1v20_27c                 1     19.7             19.7
comparator_noise    ff_1v32_85c                 1     0.3              0.3
comparator_noise    fs_1v08_85c                 1     0.3              0.3
comparator_noise    sf_1v08_0c                  1     0.4              0.4
comparator_noise    ss_1v08_0c                  1     0.5              0.5
comparator_noise    tt_1v20_27c                 1     0.4              0.4
comparator_offset   ff_1v32_85c                 100   3.6              252.2
comparator_offset   fs_1v08_85c                 100   4.2              274.7
comparator_offset   sf_1v08_0c                  100   4.0              261.1
comparator_offset   ss_1v08_0c                  100   3.8              254.1
comparator_offset   tt_1v20_27c                 100   3.9              257.3
count               ff_1v32_85c                 1     7.2              7.2
count               fs_1v08_85c                 1     7.6              7.6
count               sf_1v08_0c                  1     10.1             10.1
count               ss_1v08_0c                  1     12.6             12.6
count               tt_1v20_27c                 1     8.7              8.7
flow                tt_1v20_27c                 1     71.3             71.3
function            ff_1v32_85c                 1     257.0            257.0
function            fs_1v08_85c                 1     235.1            235.1
function            sf_1v08_0c                  1     287.1            287.1
function            ss_1v08_0c                  1     247.0            247.0
function            tt_1v20_27c                 1     251.9            251.9
leakage             ff_1v32_85c                 1     40.2             40.2
leakage             ff_1v32_85c_vdd_logic_1.27  1     32.1             32.1
logic               tt_1v20_27c                 1     0.9              0.9
model               ff_1v32_85c                 1     70.7             70.7
model               fs_1v08_85c                 1     67.0             67.0
model               sf_1v08_0c                  1     59.2             59.2
model               ss_1v08_0c                  1     61.8             61.8
model               tt_1v20_27c                 1     75.5             75.5
model_levels        ff_1v32_85c_temp_0          1     77.5             77.5
model_levels        ff_1v32_85c_temp_85         1     87.3             87.3
model_levels        fs_1v08_85c_temp_0          1     50.4             50.4
model_levels        fs_1v08_85c_temp_85         1     53.6             53.6
model_levels        sf_1v08_0c_temp_0           1     82.4             82.4
model_levels        sf_1v08_0c_temp_85          1     79.5             79.5
model_levels        ss_1v08_0c_temp_0           1     78.9             78.9
model_levels        ss_1v08_0c_temp_85          1     72.9             72.9
model_levels        tt_1v20_27c_temp_0          1     74.8             74.8
model_levels        tt_1v20_27c_temp_85         1     78.6             78.6
settle              ff_1v32_85c                 1     12.8             12.8
settle              fs_1v08_85c                 1     15.4             15.4
settle              sf_1v08_0c                  1     14.9             14.9
settle              ss_1v08_0c                  1     13.8             13.8
settle              tt_1v20_27c                 1     17.4             17.4
sizer               ff_1v32_85c                 1     34.9             34.9
sizer               ss_1v08_0c                  1     38.8             38.8
sizer               tt_1v20_27c                 1     42.6             42.6
transfer            ff_1v32_85c                 1     317.5            317.5
transfer            fs_1v08_85c                 1     245.4            245.4
transfer            sf_1v08_0c                  1     225.7            225.7
transfer            ss_1v08_0c                  1     315.1            315.1
transfer            tt_1v20_27c                 21    316.5            4927.4
wake                ff_1v32_85c                 1     48.1             48.1
wake                fs_1v08_85c                 1     58.0             58.0
wake                sf_1v08_0c                  1     63.2             63.2
wake                ss_1v08_0c                  1     57.0             57.0
wake                tt_1v20_27c                 1     55.6             55.6
all                                             613                    12545.3
==================  ==========================  ====  ===============  ============

The runs add up to 209 CPU minutes (12,545 s). ``signoff run
signoff/cim_column.toml`` ran beside it, its five column runs and its rule
script taking 723 s, and ``make test`` ran beside both. The spec phase of
abolut took 1,610 s and its planted faults 152 s, and the whole of
``.ci/run`` took 1,769 s (29.5 minutes) and 13,112 s of CPU (219 minutes,
``/usr/bin/time``, user and system).

The run of the same benches at 02:40 UTC the same day took 2,057 s and
15,409 s of CPU (257 minutes). Every bench is the same in both runs and only
documents changed between them, so CI's cost on this machine moves by about
15% from run to run with what else the machine is doing. The wall aim of 30
minutes on 8 cores is met in this run, by 0.5 minutes. The CPU aim of 150
minutes and the plan's 180 minutes are missed, so the landing on a 2-core
machine is not shown: 219 CPU minutes keep two cores busy for about 109 of
the 120 minutes allowed, with no margin for the single-threaded steps. The largest costs are the transfer deck's 25 runs
(6,031 s) and column_threshold's 25 runs at the 10 ps step (2,076 s). The cost
stays open in signoff/pending.

3 Records made outside CI
=========================

3.1 Crossing corners
--------------------

``make crossings`` runs the short block benches (cell, count, settle,
block_leakage, comparator_delay, comparator_history, column_threshold) at four
corners that cross the locked ones: ss at 1.32 V and 0 C, ff at 1.08 V and
85 C, ss at 1.08 V and 0 C with best-case passives, and ff at 1.32 V and 85 C
with worst-case passives (benches/crossings.toml, nominal devices, extracted
column). The table gives its figures from one run of the drawn column as it
now stands; every latch check of these benches read 0.

====================  ========================  ============  ============  ===============  ================
Row                   Limit                     ss_1v32_0c    ff_1v08_85c   ss_1v08_0c_bcs   ff_1v32_85c_wcs
====================  ========================  ============  ============  ===============  ================
count                 >= 19.3 mV                23.91         19.06         19.24            23.78
unit_match            -1 to 1 %                 -0.165        -0.2005       -0.1984          -0.167
plate_settle          <= 1.5 ns                 0.8152        1.056         0.8567           0.8698
dac_settle            <= 2 ns                   0.9086        1.299         1.375            1.081
reset_residue         <= 0.0078 counts          2.449e-06     5.826e-06     6.063e-05        4.374e-06
cell_leakage          <= 2 nA                   0.004962      0.7398        0.001516         0.8694
cells_leakage         <= 40 nA                  0.08136       11.81         0.02328          13.98
driver_leakage        <= 20 nA                  0.145         16.47         0.04918          19.28
converter_leakage     <= 20 nA                  0.234         22.75         0.1106           27.61
kickback_residue      -0.052 to 0.052 counts    0.03183       -0.01834      0.0006047        0.001971
comparator_decision   <= 1.1 ns                 0.5391        0.5776        0.9604           0.4098
comparator_history    -0.5 to 0.5 mV            0.2563        0.1746        0.127            0.2966
====================  ========================  ============  ============  ===============  ================

Two rows miss at these corners. The count falls below its floor at 1.08 V
with fast devices and hot (19.06 mV at ff_1v08_85c) and with slow devices and
best-case passives (19.24 mV at ss_1v08_0c_bcs). The count scales with VDDA,
and at the locked corners its least is 19.34 mV at sf_1v08_0c, 0.2% above the
floor, so these crossings take it below; the cause of the shift at each
crossing was not isolated by a run. The converter's leakage line misses at both fast
corners, as it does at the locked ff corner (note 1.19). Both stay listed
here; neither corner is a row of the specification. Every other row holds.

3.2 Halved time step
--------------------

``make halve-step`` runs every bench at tt_1v20_27c twice, once at the largest
steps that the decks give and once with each transient's largest step halved
(benches/halve_step.py writes the halved copies and sets the figures of the
two runs side by side). It was run on the drawn column as it now stands, with
nominal devices; ``transfer`` was run again at both steps after its print step
changed (note 1.20), and its figures are those of that rerun, which match the
first to every printed digit. The rows that hold mismatch samples
(comparator_offset, mismatch, column_threshold_mismatch) were not part of the
record, since the target runs without samples; no corner other than
tt_1v20_27c was run.

==========================  =============  =============  ==========
Row                         Decks' step    Half step      Change
==========================  =============  =============  ==========
block_leakage_latches       0              0              +0.00 %
cell_latch                  0              0              +0.00 %
cell_leakage                0.0181234      0.0181234      +0.00 %
cell_write                  0              0              +0.00 %
cells_leakage               0.293772       0.293771       -0.00 %
column_threshold_latches    0              0              +0.00 %
comparator_decision         0.564022       0.567542       +0.62 %
comparator_history          0.223389       0.223389       +0.00 %
comparator_noise            0.0503751      0.0503751      +0.00 %
conversion_time             30.4962        30.4955        -0.00 %
converter_leakage           0.876392       0.876391       -0.00 %
count                       21.4703        21.4702        -0.00 %
count_latches               0              0              +0.00 %
dac_settle                  1.05841        1.05951        +0.10 %
driver_leakage              0.545779       0.545783       +0.00 %
energy                      2.76415        2.76335        -0.03 %
energy_stretch              2.76415        2.76335        -0.03 %
function                    0              0              +0.00 %
function_controller         0              0              +0.00 %
function_latches            0              0              +0.00 %
function_typical            0              0              +0.00 %
kickback_residue            0.00532345     0.00535903     +0.66 %
leakage                     1.78633        1.78633        +0.00 %
leakage_controller          0              0              +0.00 %
leakage_drift               0.000315301    0.000206797    -34.41 %
leakage_latches             0              0              +0.00 %
leakage_supply_split        1.64381        1.6438         -0.00 %
mac_transfer                0              0              +0.00 %
plate_settle                0.82327        0.8238         +0.06 %
reset_residue               4.34814e-07    9.45948e-08    -78.24 %
settle_latches              0              0              +0.00 %
transfer_controller         0              0              +0.00 %
transfer_latches            0              0              +0.00 %
unit_match                  -0.180191      -0.180217      -0.01 %
wake_controller             0              0              +0.00 %
wake_latches                0              0              +0.00 %
wake_rails_discharged       0.679184       0.679172       -0.00 %
wake_up                     6.99883        7.00121        +0.03 %
wake_up_stretch             6.99883        7.00121        +0.03 %
==========================  =============  =============  ==========

Every figure stays within 0.7% of its value at the decks' steps, and every
code, latch and controller check reads the same. Two figures move further in
proportion but not in substance: leakage_drift reads 0.0003% and 0.0002% against
its 2%, and reset_residue 4.3e-7 and 9.5e-8 counts against its 0.0078, both
at the level of the solver's tolerance.

3.3 Capacitor mismatch from the count bench
-------------------------------------------

``signoff sim signoff/abolut.toml count --corner tt_1v20_27c --samples 20``
ran the count bench over 20 fixed-seed mismatch samples on the extracted
column. The step of one cell against one DAC unit (mismatch_pct) spread with a
sigma of 0.62%, so one unit capacitor's sigma is 0.62 / sqrt(2) = 0.44%,
against 0.40% from the kit's 1%/sqrt(area in um2) over 6.25 um2 (the figure
also carries the plate drivers' mismatch). Every sample held the count floor
(21.35 mV at least). Run again in the same way on the circuits with the DAC's
footer (note 1.29), the 20 samples spread with a sigma of 0.62% again, and
the lowest count was 21.34 mV. The datasheet's error budget takes its
capacitor line, 3 sigma over the 33.5 units of the worst trial, from this
run: 0.076 count.

3.4 Energy split by block
-------------------------

The record of ``make energy-split`` (benches/energy.sp, extracted column) was
run once at each of the five corners with ``signoff sim benches/records.toml
energy`` on the circuits with the DAC's footer (note 1.29). The datasheet's
energy table gives its figures. At tt_1v20_27c the blocks add up to 2.785 pJ,
against 2.775 pJ for the highest conversion of the transfer run of section 2,
and the comparator read the sequence of a sum of 16 at every corner. The
footer moved the DAC's share by less than 1.2% at every corner against the
record made before it (1.115 pJ at tt_1v20_27c, now 1.126 pJ).

3.5 Model bench at half the time step
-------------------------------------

``python3 -m model.bench --step-scale 0.5`` at fs_1v08_85c, the corner of the
largest error, gave a sum-line error of 0.042777 count at a largest step of
20 ps against 0.042202 at 10 ps, a change of 0.0006 count, on the circuits
before the DAC's footer. On the circuits with it, the bench was run at
fs_1v08_85c on the corner files of the whole run of section 2 (its
header.spice and extracted cells.spice, with signoff's .spiceinit) at both
steps: 0.0491577 count at 20 ps, the run's own figure, against 0.0492624 at
10 ps, a change of 0.0001 count. The halve-step record rewrites only decks
named in the configuration, so the model bench is not part of it.

3.6 Comparator history and the sum line
---------------------------------------

The model row reads V(SL) with the comparator held in reset, as the MAC phase
of a conversion is read. In a scratch variant of the model's MAC deck with one
CMPCLK pulse per sum, ended when the plates return as in back-to-back
conversions, sum 0 sat 5.7 mV (0.25 count) lower at tt_1v20_27c, and the step
per sum ran from 24.1 mV down to 22.7 mV against a flat 22.8 mV. The model has
no term for this history of the comparator's inputs. REF takes the same
kick, so the codes are not moved (transfer and mismatch rows), but a model
compared on V(SL) alone after decisions would miss by about a quarter count.
This was seen at tt only and not mended.

3.7 Output delay of the routed control
--------------------------------------

Until this record the whole-column benches took every controller output
0.35 ns after its CLK edge, while the routed control drives the DAC about
1.14 ns after the CLK pin at the slow Liberty, so the DAC's half cycle was
0.8 ns longer in the benches than on silicon. The benches now take the routed
delays of datasheet section 10 (1.17 ns for the registers, RSTL 1.10 ns and
CMPCLK 0.49 ns after their edges), which leave the DAC 1.82 ns from its pin to
CMPCLK. The bench's stimulus pins (RST_N, PD, START, ACT, WWL, BL, BLB) change
1 ps after the falling CLK edge instead of 0.35 ns. Section 3.9 gives the
figures that moved.

3.8 Code-error rate of a workload through the model
---------------------------------------------------

``python3 -m model.workload`` (the last step of ``make model-workload``) was
run at each of the five corners on the model parameters and comparator
figures of the whole CI run of section 2 (17:26 UTC), with 100,000 random MAC conversions
over 100 draws, seed 1. Each draw sets the comparator's offset from the
comparator_offset row's sigma and every unit capacitor from the kit's 0.40%;
every decision adds the comparator noise and reset kT/C of the
comparator_noise bench. Every corner gave 0 code errors. Run again through vvp on
the same compiled bench, with the unit sigma at the 0.44% of section 3.3 it
gave 0 errors at tt_1v20_27c and ff_1v32_85c, and with the offset sigma
tripled and quadrupled at tt_1v20_27c it gave 2,293 and 12,561 errors, so the
record is not blind to errors. The ``signoff sim`` steps of the make target,
which redo the model and comparator runs, were not run for this record.

3.9 Bench harness without stimulus buffers
------------------------------------------

The whole-column decks drove their own pins through kit buffers: the clock,
RST_N, PD, START, the sixteen ACT pins and the sense buffers in front of the
RTL, the static WWL, BL and BLB drivers and the loads on the IP's outputs.
None of them stands for a driver of the IP, so each became a bridge through
1 kOhm with one kit gate's input capacitance (2.3 fF) on the pin. The
controller's output buffers (ACTQ to READY) and the buffer that CMPOUT drives
stay, since they are the control's own drivers and the comparator's load.
Run side by side on the same loaded machine, the nominal transfer deck at
tt_1v20_27c took 423 s of CPU before and 288 s after (ngspice's rusage, 16,000
time points in both, device evaluation 374 s against 249 s).

Each step was run at tt_1v20_27c with ``signoff sim signoff/abolut.toml
function transfer wake leakage --samples 0``: the committed benches (before),
the buffers removed with the old 0.35 ns delays (buffers), and the buffers
removed with the routed delays of section 3.7 (routed). The following table
gives every row's figure, extracted column.

=======================  ============  ============  ============  =======
Row                      Before        Buffers       Routed        Unit
=======================  ============  ============  ============  =======
conversion_time          30.4953       30.4515       31.2722       ns
energy                   2.77522       2.77513       2.77469       pJ
wake_up                  6.99883       7.11407       7.46304       ns
wake_rails_discharged    0.679184      0.678278      0.676389      mV
leakage                  1.66544       1.66544       1.66544       nA
leakage_supply_split     1.52056       1.52056       1.52056       nA
leakage_drift            0.000281      0.000204      0.000209      %
sl_ref_mv (transfer)     0.0056692     0.0057261     0.0037077     mV
=======================  ============  ============  ============  =======

Every other row (function, function_typical, mac_transfer and the latch and
controller checks of the four benches) read 0 in all three runs. Removing the
buffers moved the conversion time by -0.044 ns, the delay of the clock buffer
that no longer stands before the RTL, and the wake-up time by +0.115 ns,
because the post script times the release at the PD pin, which now falls
that much sooner after its bridge, while the sample edge stays where it was.
The routed delays then add 0.82 ns to the conversion time (VALID 1.17 ns
after CLK instead of 0.35 ns) and 0.35 ns to the wake-up time (PD now changes
1 ps after its CLK edge instead of 0.35 ns). Energy moved by 0.02% and the
leakage figures not at all.

3.10 Transfer at another seed
-----------------------------

The transfer bench was run outside CI with 20 mismatch samples at seed 2027,
which the configuration never uses, at the two extreme corners:
``signoff sim signoff/abolut.toml transfer --corner ss_1v08_0c --samples 20
--seed 2027`` and the same at ff_1v32_85c, on the circuits and benches here
(VRST decoupled, routed delays, 0.5 ns print step, extracted column). Each
corner's nominal run and all 20 samples ran to the end, no run stopped on a
time step, and every run read all 17 codes right. The following table gives
the range of the samples' figures.

===========  ============  ===================  ==================  ====================
Corner       Runs ended    Codes right          Conversion (ns)     SL - REF at reset (mV)
===========  ============  ===================  ==================  ====================
ss_1v08_0c   21 of 21      17 of 17 in each     31.290 to 31.303    0.026 to 0.456
ff_1v32_85c  21 of 21      17 of 17 in each     31.248 to 31.265    0.0004 to 0.025
===========  ============  ===================  ==================  ====================

Before the capacitor, the 20 samples of the same seed at ss_1v08_0c with the
new harness and a 0.1 ns print step also ran to the end with every code
right. The runs took 5,416 s and 5,193 s of single-thread time on a loaded
machine.
