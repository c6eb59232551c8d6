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
built yet, written into that part's pending row. A review of the first landed
column (its netlists, decks and waveforms, a whole run on a clean clone and
reruns of single benches) added L1 to L19. A review of the built specification
(its benches, their cost and timing, the model, the flow and the sizer) added
B1 to B20, of which B11 to B16, B19 and B20 are entered here. The others
belong to the error budget and the array and are not entered yet. Each finding
is kept below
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
     - ``count`` at every corner on the extracted column (row count, 19.3 mV
       or more with the input pair saturated, 19.34 mV at sf_1v08_0c);
       ``transfer`` at every corner (row mac_transfer)
   * - DR2
     - The offset budget held only the input pair; the latch pair adds 1.0 to
       3.5 mV referred to the input.
     - serious
     - One offset line for the whole comparator, 1.32 mV sigma.
     - ``comparator_offset`` over 100 fixed-seed mismatch samples at every
       corner, since the offset proved worst at ff, not ss (row
       comparator_offset, still open); ``transfer`` with 20
       mismatch samples at tt_1v20_27c on the extracted column (row mismatch,
       every code right); ``column_threshold`` with 20 samples at ff_1v32_85c
       (row column_threshold_mismatch, met at the 10 ps step)
   * - DR3
     - XSPICE defaults (1 ns delays, a 0/X/1 threshold band) make the
       comparator round trip 2.7 to 3.7 ns against a 2.5 ns half cycle, so
       each capture takes the previous decision.
     - serious
     - Controller outputs after the routed control's delays (B11), d_cosim
       delay 1 ps, every adc_bridge with one threshold at half of vdd_logic
       and 1 ps delays, no bridge parameter left at its default.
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
     - ``model`` at every corner (rows model and model_half_unit)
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
     - The first fix, a bound of 0.35 ns from CLK falling to CMPCLK with a
       CMPOUT input delay of 1.90 ns from the falling edge, is replaced,
       because a bound from the CLK port cannot hold once the clock tree
       balances the gate with the registers (L15). The flow puts a generated
       clock on the CMPCLK gate and gives CMPOUT an input delay from its rising
       edge, at the slow and fast Liberty, that the decision deck gives
       (B13).
     - ``flow`` (rows flow_setup_slow, flow_hold_slow, flow_setup_fast,
       flow_hold_fast)
   * - R3
     - VDDA and VDDD may each lie anywhere in 1.08 to 1.32 V; 0.24 V of
       difference half turns on PMOS devices driven from VDDD.
     - serious
     - VDDA and VDDD must come from one source, and VDDD must not fall more
       than 50 mV below VDDA (port table of the README).
     - ``leakage`` with VDDD at 1.27 V and VDDA at 1.32 V, ff_1v32_85c (row
       leakage_supply_split)
   * - L1
     - With ``xtrtol=7`` and a 0.5 ns largest step the whole-column decks
       resolved latch decisions across single 150 ps steps. Mismatch sample 4
       of ``transfer`` read 7 codes low, and notes 1.6, 1.11 and 1.12 drew
       conclusions from such runs.
     - serious
     - trtol = 1 for every bench in the configuration's [spice] options, no
       xtrtol, an explicit largest step in every transient. The notes were
       rerun at the new settings and corrected.
     - ``comparator_history`` at every corner (row comparator_history); the
       halved-step record (``make halve-step``) in the design notes; samples 1
       to 5 of ``transfer`` at tt_1v20_27c with the old comparator, all codes
       right
   * - L2
     - The comparator's offset grows with the supply (2.72 mV sigma at ff), so
       the error budget sums to 0.574 count at ff_1v32_85c.
     - serious
     - None yet. A tail whose current does not follow the supply would still
       leave 1.33 mV at every corner, and a pair large enough for the budget
       would put the count below its floor (design notes, 1.8); the row stands
       in signoff/pending with its figures.
     - ``comparator_offset`` over 100 samples at every corner (row
       comparator_offset); ``column_threshold`` over 20 samples at ff_1v32_85c
       (row column_threshold_mismatch); ``transfer`` with 20 samples at
       tt_1v20_27c (row mismatch)
   * - L3
     - count, settle, column_threshold and block_leakage echoed latch errors
       that no row held, and checked 2 or 3 of the 16 rows; cell had no check
       over its leakage window.
     - serious
     - Every deck checks all 16 latches and quits when one is off its rail,
       and rows hold each count at zero.
     - rows count_latches, settle_latches, block_leakage_latches, cell_latch,
       function_latches, transfer_latches, wake_latches, leakage_latches and
       the latch check of ``column_threshold``; tests/test_bench_measures.py
   * - L4
     - The count row read the cell step with the input pair in triode at zero
       VDS.
     - serious
     - ``count`` holds dp and dm at 0.45 V from the rise of CMPCLK, so the
       pair is saturated as at the start of integration.
     - ``count`` at every corner (row count)
   * - L5
     - The leakage figures left out the BL and BLB pin current (8.5 nA at
       ff_1v32_85c).
     - moderate
     - The harness senses BL and BLB, and the leakage figure is the VDDA
       current plus the bit-line pin current.
     - ``leakage`` at ff_1v32_85c (rows leakage and leakage_supply_split);
       tests/test_column_post.py
   * - L6
     - An unknown CODE left the dac_bridge at VDDD/2, which a kit buffer turned
       into a clean 0, so an all-X CODE read as a right sum 0.
     - moderate
     - The post script reads CODE, VALID, READY and PDA before their buffers
       and fails on any level between 20% and 80% of VDDD for over 0.2 ns.
     - rows function_controller, transfer_controller, wake_controller and
       leakage_controller; tests/test_column_post.py
   * - L7
     - conversion_ns was printed when codes were wrong, so conversion_time
       passed with every code wrong.
     - moderate
     - conversion_ns counts only conversions whose code is right, and no
       figure is printed when none is.
     - ``transfer`` (row conversion_time); tests/test_column_post.py
   * - L8
     - The measurements inside the decks and several gaps of the post script
       (energy window, rail margin, late VALID, two PD falls, a run that ends
       early) had no known-answer test.
     - moderate
     - Known-answer tests of every deck's measurement lines on synthetic
       waveforms and of the comparator decks on ideal stand-ins, and post
       script cases for each gap, where a known offset, a swapped sign and a
       factor of 2 each fail.
     - tests/test_bench_measures.py, tests/test_comparator_benches.py,
       tests/test_column_post.py
   * - L9
     - An asynchronous RST_N release inside the recovery window with PD low
       could leave PDA low and READY low, a state no START leaves.
     - serious
     - RST_N is released through a two-flop synchroniser on CLK, and the reset
       state is the power-down state.
     - tests/rtl/sar_ctrl_tb.sv (releases just before, on and just after a
       rising edge)
   * - L10
     - The noise row held the comparator alone, while its budget line also
       carries the reset kT/C of SL and REF.
     - minor
     - ``comparator_noise`` adds the kT/C of both lines to the .noise
       estimate.
     - ``comparator_noise`` at every corner (row comparator_noise)
   * - L11
     - ``wake`` did not save the gated rails, so nothing showed them still at
       VSS at the release.
     - minor
     - ``wake`` saves the 16 gated rails and the post script reads them at the
       last PD fall.
     - ``wake`` at every corner (row wake_rails_discharged)
   * - L12
     - At trtol = 1 a transfer run takes about 4 to 5 CPU minutes, and an
       extraction that slows the whole-column runs by more than about 45%
       takes CI past 30 minutes.
     - serious
     - The extracted column was timed as soon as the GDS existed, and the CPU
       table is kept current.
     - the run-time table in the design notes
   * - L13
     - The extracted column is flat, and signoff renames probes only below an
       instance written in the deck, so probes through the abolut level break.
     - serious
     - abolut is one cim_column and one abolut_periphery, and every deck that
       probes the array places both at its own level.
     - every whole-column deck and ``count``, ``settle``,
       ``block_leakage`` and ``column_threshold`` on the extracted column
   * - L14
     - The CMPOUT path of the synthesised control was the port, three cells
       (nand2b, nand3, a21oi, 0.40 ns) and 0.195 ns of setup, 0.71 ns with
       0.05 ns of uncertainty, against 0.60 ns left after a 1.90 ns CMPOUT
       arrival at the slow Liberty with a 5% derate (-0.11 ns). Restructuring
       the RTL alone let the synthesis reshape it worse (-0.14 ns), and
       code[0] is a second CMPOUT endpoint.
     - serious
     - Each of the five CMPOUT endpoints (four DAC trial bits and code[0])
       takes CMPOUT on pin A1 of its own instantiated, kept sg13g2_a21o_1. The
       DAC is held as the plates pulled low, so every such register clears to
       0 and takes CMPOUT without an inverter.
     - ``flow``, row flow_setup_slow (the CMPOUT endpoints' slack);
       ``function`` at ss_1v08_0c and ``make rtl-test`` for the behaviour
   * - L15
     - Before clock-tree synthesis CLK to CMPCLK is already 0.626 ns at the
       slow Liberty (0.408 ns of unbuffered CLK net of fanout 36, 0.218 ns of
       nor2b), and the stock tree step puts a buffer in front of the gate, so
       a 0.35 ns bound from the CLK port cannot hold. The tree delay reaches
       the capturing registers as well and cancels in the real loop.
     - serious
     - The SDC has no bound from the port. A combinational generated clock
       sits on the gate's output and a forwarded clock on the CMPCLK port,
       and CMPOUT has its input delay from that clock's rising edge.
     - ``flow``, rows flow_setup_slow and flow_setup_fast
   * - L16
     - ``assign cmpclk = cmp_en & ~clk`` maps to one sg13g2_nor2b_1 that STA
       does not check as a clock gate, so cmp_en to CMPCLK is unconstrained;
       if the cmp_en flop's clock leads the gate's CLK pin by more than its
       clock-to-output (0.16 to 0.19 ns at fast), a runt CMPCLK pulse appears
       at S+1. The kit's clock-gate cells are on the platform's DONT_USE list.
     - moderate
     - CMPCLK is one instantiated, kept sg13g2_nor2b_1. OpenSTA infers a
       gating check only where a register in the block is clocked by the
       gated clock, which CMPCLK is not, so a pair of data checks from the
       gate's CLK pin to its enable pin, with 0.05 ns margins, stands in. The
       hold check is the runt-pulse condition.
     - ``flow``, rows flow_hold_slow and flow_hold_fast (the data checks are
       among the paths timed)
   * - L17
     - The sizer's search tried 64 widths about 7% apart and bisected from the
       first that worked, so where two limits box the width from both sides
       it returned up to 45% more area than the least device that meets them;
       4 of 10 realistic queries were not least-area. The search's tests
       passed with 8 widths.
     - moderate
     - Every bound of every limit is a condition of its own, each checked at
       64 widths, and every change from failing to passing is bisected to the
       10 nm grid; the least width is the narrowest or one of those changes.
     - tests/test_sizer.py: test_gm_window_between_samples,
       test_gm_and_ro_box_the_width, test_boxed_width_least_area_over_lengths
   * - L18
     - The sizer's 618x speed-up set a batched look-up against an ngspice run
       that starts cold. Against a warm operating point a look-up was 94x
       faster one device at a time and 9x in a batch of 60, and one scalar
       look-up took 32 to 81 us against the 1.8 us of the table look-up method
       the sizer follows.
     - moderate
     - ``make sizer-bench`` holds one ngspice in the process, moves the biases
       with alter and times only the warm points, against a single and a
       batched look-up at the same biases. A scalar path takes a single
       look-up to 9 to 16 us.
     - ``make sizer-bench`` (figures in the datasheet's sizer section);
       tests/test_sizer.py: test_warm_points_known_answer,
       test_scalar_lookup_matches_arrays
   * - L19
     - No test checked the noise figure or anything between grid points and
       along W; the noise table left out flicker noise (five times the table's
       drain noise at 1 MHz for short devices in strong inversion); ``size``
       confirmed IDS and gm but not ro or noise; the limits-in-both-orders test
       could not fail; a missing or corrupt mismatch.json was untested; the
       three corners' Pelgrom fits used one seed.
     - moderate
     - The noise table holds flicker beside white noise, taken at 1 MHz and
       checked against .noise at each fill; ``size`` confirms every limit; a
       repeated or crossed limit is refused in either order; mismatch.json
       carries its corner and seed and fails when missing or corrupt; the
       corners' fits have seeds of their own.
     - tests/test_sizer.py: test_vnoise_sets_width, test_noise_includes_flicker,
       test_flicker_has_one_over_f_slope, test_lookup_between_grid_points,
       test_sizing_along_width, test_size_reports_every_limit,
       test_cli_repeated_limit_fails_in_both_orders,
       test_missing_pelgrom_fit_fails, test_corrupt_pelgrom_fit_fails,
       test_corner_seeds_differ
   * - B11
     - The routed control drives the DAC 1.14 ns after CLK at the slow
       Liberty, the benches 0.35 ns: the DAC then has 1.85 ns against its
       1.68 ns settling at ss, 0.17 ns of margin that no bench sees.
     - serious
     - The whole-column benches take the controller's outputs after the
       routed delays (registers 1.17 ns after CLK rises, RSTL 1.10 ns and
       CMPCLK 0.49 ns after it falls), in XSPICE buffers after the
       co-simulation. The DAC has 1.82 ns from its pin to CMPCLK. The model's
       line deck gives the 8-unit DAC group 1.90 ns at ss_1v08_0c, which
       stays open for the error budget.
     - ``transfer``, ``function``, ``wake`` and ``leakage`` at every corner
       (rows mac_transfer, function, conversion_time at ss_1v08_0c, every
       code right); tests/test_model_rtl.py:
       test_routed_delays_match_the_harness
   * - B12
     - The model and the logic bench apply DAC steps at once, so a DAC up to
       2.49 ns late passes both.
     - moderate
     - Each plate of the model settles with a time constant of its own from
       the model's line deck (the settle bench's measure), and the logic
       bench runs the control through the routed delays and fails when the
       plates or the DAC are more than 1/128 count from settled at CMPCLK.
     - ``logic`` (row logic_bench) with the planted fault
       logic_model_dac_slow (DAC time constants doubled);
       tests/rtl/column_model_tb.sv and tests/test_model_rtl.py
   * - B13
     - The flow's CMPOUT input delay uses the 1.10 ns decision limit and a
       0.15 ns SR latch; the decision deck gives 1.34 ns from CLK to OUT at
       ss.
     - moderate
     - flow/decision.py runs the comparator with its SR latch before the
       flow: 1.341 ns at 1 mV at ss_1v08_0c as the latest, 0.337 ns at ff,
       1.32 V and -40 C as the earliest. The SDC reads them, and the flow
       stops on a missing or garbled file.
     - ``flow`` (rows flow_setup_slow, flow_hold_fast and the others);
       tests/test_flow_decision.py
   * - B14
     - The model's error at ss, 1.08 V, 85 C is 0.065 count, 30% over the
       worst of the five corners (0.049).
     - moderate
     - Row model_temperature runs the model's MAC and line decks at 0 and
       85 C at every corner, and the datasheet says which conditions the
       model rows cover.
     - ``model_levels`` at every corner, at 0 and 85 C (row
       model_temperature)
   * - B15
     - A sizer table of another corner is accepted silently (an ss table
       under tt answers 1.74 against 1.99 um).
     - moderate
     - A table and a Pelgrom fit carry their corner, the table's inside its
       checksum, and the loader refuses another corner's.
     - tests/test_sizer.py: test_table_of_another_corner_fails,
       test_edited_corner_fails_checksum,
       test_pelgrom_fit_of_another_corner_fails
   * - B16
     - One of ten held-out sizing queries is not least-area (2% larger): the
       area over L has two low points and the refinement looks only near the
       first.
     - moderate
     - The length is refined around every low point of the coarse area over
       L, and the least area of all is kept.
     - tests/test_sizer.py: test_deeper_dip_is_found,
       test_least_area_on_the_ss_table (ss NMOS, VDS 0.3 V, IDS 2 uA,
       gm >= 40 uS, noise <= 1 pA/sqrt(Hz): W 1.18 um, L 0.43 um);
       ``make sizing`` (query example_two_dips)
   * - B19
     - CI takes 215 CPU minutes (49 minutes wall on 8 cores shared with
       other runs), so on a 2-core machine it would pass 108 minutes of the
       120 allowed before any array or drawn periphery is added.
     - serious
     - The whole-column decks drive their own pins from bridges through
       1 kOhm in place of kit buffers, and the block benches' searches and
       steps were cut with their figures shown unmoved (design notes,
       sections 1.34 and 3.9).
     - The CPU table of the whole ``.ci/run`` on a clean clone (design
       notes, section 2), which still misses the aim: 219 CPU minutes and
       29.5 minutes on this machine in the last run (257 and 34.3 in an
       earlier run of the same benches), open in signoff/pending
       (ci:cpu_minutes)
   * - B20
     - Fresh mismatch draws at ss_1v08_0c: 2 of 20 transfer runs stop on
       'Timestep too small' (one at 116 ns with trouble at node vrst, one at
       581 ns), so a mismatch row whose samples are redrawn can fail
       unmeasured.
     - serious
     - VRST is decoupled inside the IP by a 1.02 pF MIM capacitor, so its
       time constant with the 1 kOhm source is 1 ns instead of about 10 ps,
       and the transfer deck is back to the 0.5 ns print step of the other
       decks (design notes, section 1.33).
     - ``transfer`` at ss_1v08_0c and ff_1v32_85c with 20 samples at seed
       2027, every run complete and every code right (design notes, section
       3.10), outside CI; ``transfer`` with 20 samples at tt_1v20_27c in CI
