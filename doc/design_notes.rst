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
lone device at full drain voltage. Both devices are now 2 um at 0.3 um length.
A PMOS of 0.5 um length leaks 13 times less than one of minimum length at that
corner, while for the NMOS a longer channel leaks more (lower threshold). The
drivers now draw 15.6 nA, and the plates settle in 1.33 ns at ss_1v08_0c
against 1.5 ns (``settle``).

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
