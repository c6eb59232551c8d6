.. ==============================================================================
.. design_review.rst
.. Design review findings of abolut and their coverage
.. ==============================================================================

=========================
abolut design review
=========================

1 Method
========

Before design work the plan was read by reviewers who had only the
requirements and the plan. They worked concrete failing cases through it by
reading and arithmetic, without simulation (DR1 to DR9). A second reading of
the plan and the specification added three more cases (R1 to R3), each of
which was then checked with the shortest run that shows it, or, for a part not
built yet, written into that part's pending row. Each finding is kept below
with its severity, the fix now in the design, and the bench or run that covers
it.
Runs are named as ``bench`` at a corner; every bench is a deck under benches/
run by ``signoff run signoff/abolut.toml``.

2 Findings
==========

The table lists every finding. A finding whose covering part is not built yet
names that part, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - At sf or fs, 1.08 V, a small Cu and a large input pair leave one count
       at 18.4 mV, and the error budget reaches 0.52 count.
     - serious
     - PMOS input pair, Cu of 2.5 um square (9.8 fF), SL capacitance budgeted
       line by line with the input device in inversion.
     - ``count`` at every corner (row count, 19.3 mV or more at the decision
       instant, still open at ss, sf and fs); ``transfer`` at every corner
       (row mac_transfer)
   * - DR2
     - The offset budget held only the input pair; the latch pair adds 1.0 to
       3.5 mV referred to the input.
     - serious
     - One offset line for the whole comparator, 1.32 mV sigma.
     - ``comparator_offset`` over 100 fixed-seed mismatch samples at every
       corner, since the offset proved worst at ff, not ss (row
       comparator_offset, still open); ``transfer`` with 20
       mismatch samples at tt_1v20_27c (row mismatch, still open, because the
       comparator spreads more inside the column than alone)
   * - DR3
     - XSPICE defaults (1 ns delays, a 0/X/1 threshold band) make the
       comparator round trip 2.7 to 3.7 ns against a 2.5 ns half cycle, so
       each capture takes the previous decision.
     - serious
     - d_cosim delay 0.35 ns, every adc_bridge with one threshold at half of
       vdd_logic and 1 ps delays, no bridge parameter left at its default.
     - ``transfer`` and ``function`` at every corner, ss_1v08_0c and
       fs_1v08_85c among them, through the harness of every whole-column deck
   * - DR4
     - Started from an operating point, every latch solves near VDDA/2, so the
       first code after wake-up has no expected value.
     - serious
     - RST_N pulsed, gated rails started at VSS, pattern written in power-down,
       release between edges, expected sum 9 including rows holding 0. Every
       deck fails when a latch node is off its rail.
     - ``wake`` at every corner; the latch check of every whole-column deck
   * - DR5
     - RSTL closing at S+6 while plates still move leaves 0.07 to 0.3 count of
       the previous sum.
     - moderate
     - RSTL closes at S+6.5; reset NMOS 3 kOhm or less at ss, 0 C; VRST at
       0.40 V.
     - ``transfer`` with 16 before 0 and 1 (figure sl_ref_mv); ``settle``
       (row reset_residue)
   * - DR6
     - The model had no pedestal term and no reading instant for V(SL).
     - moderate
     - Pedestal from the sum_line block run; V(SL) read at the end of the
       settling window before CMPCLK.
     - ``model`` at every corner (the model is not built yet)
   * - DR7
     - The CPU budget did not hold (about 186 CPU minutes).
     - moderate
     - Five MACs per pattern in ``function``, MAC phase only in the model
       bench, a CPU table from the first whole run.
     - the run-time table in the design notes, from the first whole run
   * - DR8
     - A decision at 0.05 count (1 mV) needs 1.6 more regeneration time
       constants than the 0.25 count first budgeted.
     - moderate
     - Decision time budgeted at 1 mV and ss inside the half-cycle table.
     - ``comparator_delay`` at every corner (row comparator_decision)
   * - DR9
     - With BL and BLB low in power-down, the access devices add 56 to 79 nA.
     - moderate
     - BL and BLB high in power-down, dummy rows tied off, every leakage line
       measured in a block run.
     - ``leakage`` at ff_1v32_85c; ``block_leakage`` at ff_1v32_85c and
       ``cell`` at every corner
   * - R1
     - The leakage window opens while the gated driver rails still decay, so
       the row can read low.
     - moderate
     - The pattern is written in power-down and the operating point is solved
       in power-down, so every gated rail starts at its settled level. The
       figure is the larger mean of two successive 100 ns windows, which must
       agree within 2%.
     - ``leakage`` at ff_1v32_85c (rows leakage and leakage_drift)
   * - R2
     - No timing constraint ties the routed controller to the half-cycle
       comparator loop, so a slow CMPOUT path can pass the flow and fail on
       silicon.
     - serious
     - The flow's constraints limit CMPCLK to 0.35 ns after CLK falls and give
       CMPOUT an input delay of 1.90 ns from the falling edge, at the slow
       corner.
     - the flow (not built yet)
   * - R3
     - VDDA and VDDD may each lie anywhere in 1.08 to 1.32 V; 0.24 V of
       difference half turns on PMOS devices driven from VDDD.
     - serious
     - VDDA and VDDD must come from one source, and VDDD must not fall more
       than 50 mV below VDDA (port table of the README).
     - ``leakage`` with VDDD at 1.27 V and VDDA at 1.32 V, ff_1v32_85c (row
       leakage_supply_split)
