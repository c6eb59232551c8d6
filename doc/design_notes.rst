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
leakage_drift row holds to 2%. The run now reads 48.1 nA with a drift of
0.13% (``leakage``, schematic, ff_1v32_85c).
