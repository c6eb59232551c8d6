.. ==============================================================================
.. datasheet.rst
.. Datasheet of the abolut compute-in-memory column
.. ==============================================================================

=============================================
abolut charge-domain compute-in-memory column
=============================================

1 Design
========

abolut is a binary charge-domain compute-in-memory column for the IHP SG13G2
1.2 V process. Sixteen 9T cells each store one weight. When a row's activation
is high and its weight is one, the cell's transmission gate lifts the bottom
plate of its unit capacitor Cu from VSS to VDDA, and the charge appears on the
sum line SL, which was released from the reset level VRST at the sample edge.
After the MAC phase

    V(SL) = VRST + Vped + (N + 1/2) VDDA Cu / Ctot

where N is the sum, Ctot is everything on SL and Vped is the pedestal that the
reset switch leaves. One count is VDDA Cu / Ctot, at least 19.3 mV at 1.08 V.
The half count comes from a unit of Cu/2 whose plate rises with the
activations, so every sum sits in the middle of its code. A 5-bit
binary-weighted DAC of the same units (16, 8, 4, 2 and 1) then takes charge off
SL by successive approximation. Cells and DAC switch the same VDDA, so the code
depends neither on the supply nor on the capacitor corner.

A StrongARM comparator with a PMOS input pair compares SL with REF, a replica
line of the same units with an identical reset switch, so that the reset
switch's injection and the comparator's kick land on both inputs alike. A
SystemVerilog SAR control, synthesised to sg13g2_stdcell, registers the
activations, sequences reset, evaluation and five bit trials, and returns CODE
with a VALID strobe. The weights are written through a bit-line pair and
sixteen write word lines, as in an SRAM. Every unit capacitor is the same
2.5 um square MIM capacitor (9.8 fF). The cell column is drawn, and every
figure of this datasheet that involves the column was simulated on its
extracted netlist.

2 Block diagram
===============

The signal path is shown below.

::

    ACT[15:0] --> sar_ctrl --ACTQ,EVAL--> 16 x wl_driver --ACTL[i]--> cim_column (16 x 9T + Cu)
    START, PD,   (VDDD)                                                  | top plates
    CLK, RST_N            --RSTL-------> sum_line (SL, REF reset) ------ SL -------+------- REF
                          --DAC[4:0],HALF--> cdac (bottom-plate drivers) -- DAC and half units on SL
                          --CMPCLK-----> strongarm (+ SR latch) <-- SL, REF
    CODE[4:0], VALID, READY <-- sar_ctrl <--CMPOUT--
    WWL[15:0], BL, BLB --> cim_column            VRST --> sum_line

The blocks are listed in the following table.

==========  ================================================================
Block       Contents
==========  ================================================================
cim_column  16 rows of cim_cell (6T latch, transmission gate from ACTL to
            the bottom plate, plate pull-down, one Cu), a tied-off dummy row
            at each end, 31 DAC units, the half unit and the REF replica;
            drawn and extracted
wl_driver   NAND of ACTQ and EVAL, output stage on a gated rail, power-down
            header
sum_line    transmission-gate reset switches from VRST to SL and REF
cdac        bottom-plate drivers of the 16, 8, 4, 2 and 1 unit groups and
            the half unit, a footer under the DAC's NMOS drivers that PDA
            turns off, plate holders of the REF replica
strongarm   StrongARM latch with a PMOS input pair and a NOR latch on its
            outputs
sar_ctrl    SAR conversion control, SystemVerilog, routed in sg13g2_stdcell
==========  ================================================================

3 Ports
=======

The ports of the IP are listed below. Digital inputs are synchronous to CLK.

===========  ============  ===================================================
Port         Direction     Description
===========  ============  ===================================================
VDDA         supply        cells, drivers, DAC, reset switches and comparator,
                           1.08 to 1.32 V
VDDD         supply        SAR control, from the same source as VDDA and never
                           more than 50 mV below it
VSS          ground        shared
VRST         analog input  reset level of SL and REF, 0.40 V, from a source of
                           1 kOhm or less, decoupled inside by 1.02 pF
CLK          input         200 MHz, 50% duty cycle (the comparator decides
                           while CLK is low)
RST_N        input         reset of the SAR control, active low, asserted at
                           once and released through a two-flop synchroniser;
                           the reset state is the power-down state
PD           input         power-down, active high; the weights are held and
                           can be rewritten
START        input         requests a conversion, taken at a rising edge while
                           READY is high
ACT[15:0]    input         activations, registered at the sample edge
WWL[15:0]    input         write word lines, VDDA levels, low during
                           conversions
BL, BLB      input         write bit lines, VDDA levels, both high when no
                           write is in progress
CODE[4:0]    output        the sum, 0 to 16
VALID        output        high for one cycle when CODE is new
READY        output        high when a START will be taken
===========  ============  ===================================================

4 Timing
========

4.1 Conversion
--------------

A conversion takes seven cycles of 5 ns, and the next can start right after
it. The sequence is given in the following table, counting rising edges of CLK
from the sample edge S.

======  ======================================================================
Edge    Action
======  ======================================================================
S       ACT is registered and RSTL opens SL and REF (the sample instant)
S+1     EVAL rises, so ACTL and the half unit rise; DAC[4] falls (trial of 16)
S+1.5   CMPCLK rises and the comparator decides
S+2     the decision is kept in DAC[4], DAC[3] falls, CMPCLK falls; likewise
to S+5  for the lower bits, CMPCLK rising half a cycle after each trial
S+6     bit 0 is kept; CODE and VALID are registered; EVAL and HALF fall and
        the DAC returns to VDDA, which brings SL back to VRST
S+6.5   RSTL closes
S+7     earliest next sample edge
======  ======================================================================

Sample to valid code is six cycles plus the clock-to-output of the control,
31.30 ns at the slow corner (row conversion_time), against eight cycles. Each
decision must fit the half cycle from CLK falling to the capturing edge. The
routed control is timed with a generated clock on its CMPCLK gate and CMPOUT
arriving after CMPCLK rises by the comparator's decision at 1 mV and its SR
latch at the slow corner, as the decision deck gives them (section 10).

4.2 Power-down and wake-up
--------------------------

In power-down the control holds RSTL closed, EVAL and CMPCLK low and the DAC
at VDDA, and PDA cuts the wordline drivers' rails and the footer under the
DAC's NMOS plate drivers. The cells stay on VDDA and
keep their weights, which can still be written, and ACTL stays low. PDA falls
at the first rising edge that sees PD low, READY rises with it, and a START at
the next edge samples. With PD falling half a cycle before a rising edge of
CLK, as in the bench wake, the release of PD to the sample edge of the first
correct conversion takes 7.46 ns at every corner (row wake_up), against 20 ns
and the stretch goal of 10 ns. Since PDA falls at the first rising edge after
PD does, the release takes one to two cycles, depending on where in the cycle
PD falls.

5 Electrical characteristics
============================

Every figure of this section comes from one CI run, the whole run of ``signoff
run signoff/abolut.toml`` that ``.ci/run`` made on a fresh clone with an empty
HOME on 26 December 2026, started 02:40 UTC (the run named in sections 6 to 10
as well), and from the run of ``signoff run signoff/cim_column.toml`` made
beside it. The tables give every row of the two sign-off configurations with
its limit, the bench that made it and its figure at each corner; a row held at
some corners only is blank at the others, and where a corner holds several
runs (mismatch samples) the worst is given. They were written by
doc/results_table.py from the runs' spec/values.csv and run folders.

The Source column says what was simulated. "extracted column" is a bench that
simulated cim_column from its extracted layout (capacitance only), with the
wordline drivers, DAC drivers, reset switches, comparator and kit buffers as
schematics with estimated wire loads and the SAR control from its RTL in
co-simulation; "schematic" is a bench that holds no column (the cell alone
and the comparator benches); "model against extracted column" is the model
bench (section 9); "RTL in Icarus" the logic bench and reset test, "routed
control" the flow (section 10); "command" the sizer's bench (section 11);
"command on the drawn layout" the project's own rule script on the GDS.

The corners are tt_1v20_27c (typical, 1.20 V, 27 C), ss_1v08_0c (slow,
1.08 V, 0 C), ff_1v32_85c (fast, 1.32 V, 85 C), sf_1v08_0c and fs_1v08_85c.
Each runs the same corner for MOS, MIM capacitors and standard cells.

5.1 abolut
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run
     - Source
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_85c
     - sf_1v08_0c
     - fs_1v08_85c
   * - function_typical
     - <= 0 codes
     - function
     - extracted column
     - 0
     -
     -
     -
     -
   * - function
     - <= 0 codes
     - function
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - mac_transfer
     - <= 0 codes
     - transfer
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - mismatch
     - <= 0 codes
     - transfer
     - extracted column
     - 0 (worst of 20)
     -
     -
     -
     -
   * - conversion_time
     - <= 40 ns
     - transfer
     - extracted column
     -
     - 31.3
     -
     -
     -
   * - wake_up
     - <= 20 ns
     - wake
     - extracted column
     - 7.463
     - 7.463
     - 7.463
     - 7.463
     - 7.463
   * - wake_up_stretch
     - <= 10 ns
     - wake
     - extracted column
     - 7.463
     - 7.463
     - 7.463
     - 7.463
     - 7.463
   * - leakage
     - <= 100 nA
     - leakage
     - extracted column
     -
     -
     - 55.2
     -
     -
   * - energy
     - <= 4 pJ
     - transfer
     - extracted column
     - 2.775
     -
     -
     -
     -
   * - energy_stretch
     - <= 2.5 pJ
     - transfer
     - extracted column
     - 2.775 unmet
     -
     -
     -
     -
   * - model
     - <= 0.25 counts
     - model
     - model against extracted column
     - 0.02686
     - 0.0534
     - 0.0391
     - 0.03816
     - 0.06042
   * - sizer_agreement
     - >= 95 %
     - sizer
     - command
     - 100
     - 100
     - 100
     -
     -
   * - logic_bench
     - <= 0 checks
     - logic
     - RTL in Icarus
     - 0
     -
     -
     -
     -
   * - logic_reset
     - <= 0 outputs
     - logic
     - RTL in Icarus
     - 0
     -
     -
     -
     -
   * - flow_routed
     - <= 0 violations
     - flow
     - routed control
     - 0
     -
     -
     -
     -
   * - flow_setup_slow
     - >= 0 ns
     - flow
     - routed control
     - 0.4355
     -
     -
     -
     -
   * - flow_hold_slow
     - >= 0 ns
     - flow
     - routed control
     - 0.2422
     -
     -
     -
     -
   * - flow_setup_fast
     - >= 0 ns
     - flow
     - routed control
     - 0.7332
     -
     -
     -
     -
   * - flow_hold_fast
     - >= 0 ns
     - flow
     - routed control
     - 0.0738
     -
     -
     -
     -
   * - leakage_drift
     - <= 2 %
     - leakage
     - extracted column
     -
     -
     - 0.06661
     -
     -
   * - leakage_supply_split
     - <= 100 nA
     - leakage
     - extracted column
     -
     -
     - 70.82 (vdd_logic=1.27)
     -
     -
   * - cell_write
     - <= 0 errors
     - cell
     - schematic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cell_leakage
     - <= 2 nA
     - cell
     - schematic
     -
     -
     - 0.8694
     -
     -
   * - count
     - >= 19.3 mV
     - count
     - extracted column
     - 21.47
     - 19.74
     - 23.11
     - 19.34
     - 19.51
   * - unit_match
     - -1 to 1 %
     - count
     - extracted column
     - -0.1802
     - -0.165
     - -0.2005
     - -0.1802
     - -0.1807
   * - plate_settle
     - <= 1.5 ns
     - settle
     - extracted column
     - 0.863
     - 1.179
     - 0.8714
     - 1.014
     - 1.099
   * - dac_settle
     - <= 2 ns
     - settle
     - extracted column
     - 1.223
     - 1.683
     - 1.122
     - 1.569
     - 1.521
   * - reset_residue
     - <= 0.0078 counts
     - settle
     - extracted column
     - 4.055e-06
     - 8.966e-05
     - 1.138e-05
     - 1.912e-05
     - 3.721e-05
   * - cells_leakage
     - <= 40 nA
     - block_leakage
     - extracted column
     -
     -
     - 13.98
     -
     -
   * - driver_leakage
     - <= 20 nA
     - block_leakage
     - extracted column
     -
     -
     - 19.28
     -
     -
   * - converter_leakage
     - <= 20 nA
     - block_leakage
     - extracted column
     -
     -
     - 19.56
     -
     -
   * - count_latches
     - <= 0 rows
     - count
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_latches
     - <= 0 rows
     - settle
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - block_leakage_latches
     - <= 0 rows
     - block_leakage
     - extracted column
     -
     -
     - 0
     -
     -
   * - cell_latch
     - <= 0 nodes
     - cell
     - schematic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - function_latches
     - <= 0 rows
     - function
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - transfer_latches
     - <= 0 rows
     - transfer
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wake_latches
     - <= 0 rows
     - wake
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - leakage_latches
     - <= 0 rows
     - leakage
     - extracted column
     -
     -
     - 0
     -
     -
   * - function_controller
     - <= 0 outputs
     - function
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - transfer_controller
     - <= 0 outputs
     - transfer
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wake_controller
     - <= 0 outputs
     - wake
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - leakage_controller
     - <= 0 outputs
     - leakage
     - extracted column
     -
     -
     - 0
     -
     -
   * - wake_rails_discharged
     - <= 100 mV
     - wake
     - extracted column
     - 0.6764
     - 0.0409
     - 40.19
     - 0.4162
     - 5.385
   * - comparator_history
     - -0.5 to 0.5 mV
     - comparator_history
     - schematic
     - 0.2234
     - 0.1257
     - 0.2966
     - 0.1672
     - 0.1501
   * - column_threshold_mismatch
     - -0.257 to 0.257 counts
     - column_threshold
     - extracted column
     -
     -
     - -0.2563 (worst of 20)
     -
     -
   * - column_threshold_latches
     - <= 0 nodes
     - column_threshold
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - kickback_residue
     - -0.052 to 0.052 counts
     - column_threshold
     - extracted column
     - -0.002306
     - -0.001615
     - -0.007459
     - -0.01895
     - -0.00233
   * - comparator_decision
     - <= 1.1 ns
     - comparator_delay
     - schematic
     - 0.564
     - 0.9558
     - 0.4095
     - 0.6602
     - 0.791
   * - comparator_offset
     - <= 1.32 mV
     - comparator_offset
     - schematic
     - 1.725 (sigma of 100 samples) unmet
     - 1.333 (sigma of 100 samples) unmet
     - 2.717 (sigma of 100 samples) unmet
     - 1.552 (sigma of 100 samples) unmet
     - 1.583 (sigma of 100 samples) unmet
   * - comparator_noise
     - <= 0.083 counts
     - comparator_noise
     - schematic
     - 0.05038
     - 0.05513
     - 0.05143
     - 0.05064
     - 0.06498
   * - model_half_unit
     - 0.4 to 0.6 counts
     - model
     - model against extracted column
     - 0.5381
     - 0.5356
     - 0.5417
     - 0.5382
     - 0.5381
   * - model_temperature
     - <= 0.25 counts
     - model_levels
     - model against extracted column
     - 0.03468 (worst of 2)
     - 0.08471 (worst of 2)
     - 0.0391 (worst of 2)
     - 0.05267 (worst of 2)
     - 0.06042 (worst of 2)

5.2 cim_column, the drawn array
-------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run
     - Source
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_85c
     - sf_1v08_0c
     - fs_1v08_85c
   * - centring
     - <= 0.1 counts
     - column
     - extracted column
     - 0.0406
     - 0.0376
     - 0.0436
     - 0.0405
     - 0.0404
   * - tie_distance
     - <= 0 violations
     - rules
     - command on the drawn layout
     - 0
     -
     -
     -
     -
   * - wide_metal_spacing
     - <= 0 violations
     - rules
     - command on the drawn layout
     - 0
     -
     -
     -
     -

5.3 Notes on the table
----------------------

The comparator noise row is an estimate from ``.noise`` at the end of the
integration phase, 3 sigma, with the reset kT/C of SL and REF added: ngspice
has no periodic noise analysis and its devices are silent in a transient.

One row is not met and stands in signoff/pending (section 13):
comparator_offset at every corner. The in-column threshold, which carries that
offset, is met at ff_1v32_85c with 0.0007 count to spare. The stretch goal on
energy (2.5 pJ) is missed, and the stretch goal on wake-up (10 ns) is met
with PD falling half a cycle before a rising edge of CLK (section 4.2).

The count row (at least 19.3 mV) is the step of one cell with the
comparator's input pair conducting, as at a decision, and is the count of
the error budget. The model's count (section 9) is the step with the
comparator in reset, as in the MAC phase, and lies 5 to 7% above it over the
corners (22.82 against 21.47 mV at tt_1v20_27c).

6 Error budget
==============

The error budget holds every contribution that moves the decision of a
trial, in counts of the same corner (the count row of section 5), at the
trial of the largest swing, where 16 cells stand against 16 plus 1 DAC units
and the half unit (33.5 units). The specification keeps comparator offset,
comparator noise, switch injection and capacitor mismatch together under half
a count. The table was written by doc/error_budget.py from the values of the
run named in section 5 and a unit capacitor sigma of 0.44%.

.. list-table::
   :header-rows: 1

   * - Contribution (counts)
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_85c
     - sf_1v08_0c
     - fs_1v08_85c
   * - comparator offset, 3 sigma
     - 0.241
     - 0.203
     - 0.353
     - 0.241
     - 0.243
   * - comparator noise and reset kT/C, 3 sigma
     - 0.050
     - 0.055
     - 0.051
     - 0.051
     - 0.065
   * - switch injection and kickback residue
     - 0.002
     - 0.002
     - 0.007
     - 0.019
     - 0.002
   * - capacitor mismatch, 3 sigma
     - 0.076
     - 0.076
     - 0.076
     - 0.076
     - 0.076
   * - settling of plates, DAC and reset
     - 0.023
     - 0.023
     - 0.023
     - 0.023
     - 0.023
   * - total
     - 0.394
     - 0.359
     - 0.511 over
     - 0.410
     - 0.411

Each line comes from a named run:

- comparator offset: 3 sigma of the comparator_offset row (100 fixed-seed
  mismatch samples of the comparator, schematic) over the count row, both of
  the run of section 5;
- comparator noise and reset kT/C: the comparator_noise row, a ``.noise``
  estimate at the end of integration with the kT/C of both reset lines, 3
  sigma, same run;
- switch injection and kickback: the kickback_residue row of the
  column_threshold bench (extracted column), the residue of SL - REF that the
  reset switches and the comparator's kick leave on nominal devices, same run;
- capacitor mismatch: 3 sigma of one unit (0.44%) over the 33.5 units of the
  worst trial, 0.076 count; the unit's sigma comes from the count bench run
  over 20 fixed-seed mismatch samples of the extracted column at tt_1v20_27c
  (design notes, section 3.3), above the kit's 0.40% because it carries the
  plate drivers' mismatch as well;
- settling: plates, DAC and reset each settle to 1/128 count within their
  windows (rows plate_settle, dac_settle and reset_residue), 3/128 count
  together.

The total is a straight sum of 3-sigma lines, a bound rather than an
estimate. It stays under half a count at four corners and reaches 0.511 count
at ff_1v32_85c, because the comparator's offset (2.72 mV sigma) is above its
1.32 mV line there; the comparator offset line alone is 0.353 count at that
corner. As an estimate with the random lines (offset, noise and capacitor
mismatch) added in quadrature and the systematic ones (injection and
settling) added straight, the same figures give 0.395 count at ff_1v32_85c.
The in-column threshold of the 20 mismatch samples of the extracted column at
ff_1v32_85c, which carries offset, injection and kick together, spans -0.2563
to +0.1734 count (row column_threshold_mismatch), inside half a count.

The code-error rate of a random MAC workload through the model (section 9)
over 100 mismatch draws of comparator offset and unit capacitors, with the
comparator noise and reset kT/C drawn at every decision, was 0 in 100,000
conversions at each of the five corners.

7 Energy and leakage
====================

7.1 Energy
----------

The energy of one conversion is drawn from VDDA. The row energy holds the
highest conversion of the transfer run at tt_1v20_27c, 2.775 pJ against
4 pJ (stretch goal 2.5 pJ, missed). Its split by block comes from the record
bench benches/energy.sp (``make energy-split``), which runs one conversion of
a sum of 16 with every row active, driven by kit buffers from a fixed SAR
sequence instead of the control, on the extracted column, with each block
group on a supply of its own. The following table gives its figures in pJ,
from S to S+7, with the plan's budget line beside them, from one run of the
record at each corner on the circuits of section 5 (``signoff sim
benches/records.toml energy``, 25 December 2026).

============================  ======  ======  ======  ======  ======  ========
Block                         tt      ss      ff      sf      fs      Budget
============================  ======  ======  ======  ======  ======  ========
wordline drivers and plates   0.736   0.592   0.921   0.591   0.593   0.60
DAC drivers and plates        1.126   0.938   1.323   0.911   0.910   0.60
comparator, five decisions    0.897   0.621   1.231   0.679   0.684   0.35
reset switches                0.025   0.020   0.032   0.020   0.020   0.10
cell latches                  0.000   0.000   0.001   0.000   0.000
total                         2.785   2.170   3.508   2.200   2.208   1.65
============================  ======  ======  ======  ======  ======  ========

The total at tt (2.785 pJ) lies within 0.4% of the transfer row's figure. The
wordline drivers, the DAC and the comparator exceed their budget lines at tt.
In every decision both drains of the comparator's input pair and its tail rise
to VDDA and the reset dumps that charge (design notes, 1.7); the DAC's excess
was not analysed further. The total stays under the specification's 4 pJ at
every corner of this record.

7.2 Leakage
-----------

The power-down leakage with the weights held and BL and BLB high is given by
block in the following table, at ff_1v32_85c, from the sign-off run named in
section 5.

================================  ==========  ==========  =====================
Block                             Figure      Limit       Row or figure
================================  ==========  ==========  =====================
one cell, schematic               0.87 nA     2 nA        cell_leakage
16 cells, the array               13.98 nA    40 nA       cells_leakage
16 wordline drivers               19.28 nA    20 nA       driver_leakage
DAC drivers                       8.78 nA                 block_leakage.dac_na
reset switches                    4.20 nA                 block_leakage.switch_na
comparator                        6.58 nA                 block_leakage.comparator_na
DAC, switches and comparator      19.56 nA    20 nA       converter_leakage
sum of the blocks                 52.82 nA                block_leakage.total_na
whole column, VDDA                55.20 nA    100 nA      leakage
whole column, VDDD 50 mV below    70.82 nA    100 nA      leakage_supply_split
================================  ==========  ==========  =====================

The block figures come from the bench block_leakage (extracted column, each
block on a sense source of its own, power-down levels through kit buffers, a
pattern of ones and zeros in the cells), and the whole-column figures from
the bench leakage, which holds the SAR control in power-down from its RTL
while a pattern is written and takes the mean current over 200 to 300 ns. The
two decks drive the column differently, and their totals differ by 2.4 nA;
the difference was not taken apart. The mean leakage over 300 to 400 ns lies
within 0.067% of the mean over 200 to 300 ns (row leakage_drift). With VDDD at
1.27 V, 50 mV below VDDA, so that the control's high outputs sit 50 mV below
the VDDA rail of the gates they drive, VDDA and the bit lines draw 70.8 nA;
the split of that rise by block was not run. The DAC's NMOS plate drivers sit
off with the full supply across them in power-down, and they pull down
through a 4 um footer that PDA turns off, which brings the DAC from 16.8 to
8.8 nA and the converter's line to 19.56 nA, 0.44 nA inside its 20 nA
(design notes, 1.29).

8 Area
======

The areas of the drawn parts are given in the following table.

===============================  ===========================  ===========
Part                             Outline                      Area (um2)
===============================  ===========================  ===========
cim_column, drawn (KLayout)      41.31 x 92.53 um             3822
sar_ctrl, routed die             129.07 x 129.07 um           16659
sar_ctrl, routed core            93.60 x 90.72 um             8491
sar_ctrl, standard cells         43% of the core, no fill     3672
===============================  ===========================  ===========

The column's outline is that of layout/cim_column.py's GDS. The control's
figures come from the stock OpenROAD flow of the bench ``flow`` (floorplan at
35% utilisation, then resizing and the clock tree). The wordline drivers, DAC
drivers, reset switches and comparator are not drawn yet, so the IP has no
total area. VRST's 1.02 pF decoupling capacitor (a MIM capacitor of 26 um
square) is to be placed over the periphery when the periphery is drawn.

9 Model
=======

model/column_model.sv is a real-number SystemVerilog model of the column. With
SL released at t0 and each plate moving SL by its own step, it evaluates

    V(SL) = VRST + Vped + sum over plates of step x (p(t) - p(t0))

    V(REF) = VRST + Vped,ref + k (V(SL) - VRST - Vped)

where p is a plate's state (1 at VDDA), so that N active ones, the half unit
and the 16-unit trial give VRST + Vped + (N + 1/2 - 16) counts once settled.
Each plate moves SL towards its new share exponentially, from wherever it
stood, with a time constant of its own (one for the cells, one for the half
unit and one for each DAC group). The control's outputs reach the model after
their routed delays (1.17 ns after CLK rises for the registers, RSTL 1.10 ns
and CMPCLK 0.49 ns after CLK falls), so the DAC has 1.82 ns from its pin to
CMPCLK. The comparator takes SL - REF less its offset, as it stands at the
rising edge of CMPCLK, and decides after

    t(v) = t(1 mV) + tau ln(1 mV / abs(v)),  at least t(25 mV)

and only if CMPCLK is still high then. Otherwise the StrongARM was reset
unresolved and the SR latch keeps its last value, as it does through every
reset. Weights are written as in an SRAM, and a MAC that reads an unwritten
weight makes the next decision unknown. The parameters come from block decks
at the same corner, as the following table lists, never from the MAC run that
the model is compared with.

=======================================  =================================================
Parameter                                Block run
=======================================  =================================================
VRST, Vped, Vped,ref                     model/line.sp: SL and REF 2.45 ns after RSTL opens
count (cell step)                        model/line.sp: one cell step taken 6.5 counts
                                         below VRST, read 2.45 ns after its edge
half-unit and DAC group steps            model/line.sp: each step alone, each DAC group
                                         down from VRST + 1.5 counts and back
k (REF against SL)                       model/line.sp: REF on the 16-unit step
settling time constants                  model/line.sp: each source's pin at half the
                                         supply to SL within 1/128 count of its reading
                                         (the settle bench's measure) for the cell at
                                         VRST, the half unit and each DAC group's fall,
                                         taken as t / ln(step / band)
t(1 mV), t(25 mV), tau                   model/decision.sp: CLK to OUT at 1 and 25 mV of
                                         either sign on 560 fF lines, slower edge
offset                                   model/offset.sp: bisection, nominal devices
=======================================  =================================================

The model was run against the extracted column at every corner by the
bench ``model`` in the run of section 5. The block runs gave the following
parameters (mV unless stated).

===================  ===========  ==========  ===========  ==========  ===========
Parameter            tt_1v20_27c  ss_1v08_0c  ff_1v32_85c  sf_1v08_0c  fs_1v08_85c
===================  ===========  ==========  ===========  ==========  ===========
cell step (count)    22.820       20.703      24.832       20.507      20.540
half unit            12.278       11.088      13.451       11.035      11.052
DAC group 16         365.870      332.127     398.711      328.868     329.443
DAC group 1          22.685       20.605      24.689       20.391      20.421
pedestal, SL         -2.862       -2.052      -4.179       -2.243      -2.530
pedestal, REF        -2.854       -2.046      -4.158       -2.235      -2.521
k, REF on SL (%)     1.300        1.151       1.550        1.324       1.254
offset, nominal      -0.112       -0.063      0.151        -0.083      -0.073
t(1 mV) (ns)         0.797        1.341       0.578        0.980       1.076
t(25 mV) (ns)        0.659        1.094       0.480        0.808       0.889
tau (ps)             43.1         76.9        30.6         53.6        58.0
===================  ===========  ==========  ===========  ==========  ===========

A time constant taken this way brings the model into the band exactly when
the column gets there, with the driver's delay folded in. At tt_1v20_27c the
16-unit group settled in 1.256 ns from its pin (tau 165 ps) against 1.223 ns in
the settle bench, and the slowest group was the 8-unit one (tau 196 ps). The
logic bench (section 10) fails when the plates or the DAC are more than 1/128
count from settled at any rising edge of CMPCLK.

For sums 0 to 16 the model and the extracted column's MAC phase (V(SL) at the
end of the settling window before CMPCLK) differed by at most the following
amounts, in counts of the same corner (row model, limit 0.25 count): 0.0269
at tt_1v20_27c, 0.0534 at ss_1v08_0c, 0.0391 at ff_1v32_85c, 0.0382 at
sf_1v08_0c and 0.0604 at fs_1v08_85c. VRST's decoupling capacitor leaves
about 0.5 mV of each reset on both lines at the next sample edge, which the
model, taking VRST as settled, does not hold (design notes, 1.33). Run through the SAR control's RTL, the
model returned every sum as its own code at every corner. The half unit's
step, 0.536 to 0.542 count over the corners, is a row of its own
(model_half_unit, 0.4 to 0.6), which a slip in the half unit's reset phase
moves out of range (planted fault sum_line_half_midpoint_phase). At
fs_1v08_85c, halving the largest step of every model deck moved the row by
0.0001 count (design notes, section 3.5).

The row model holds each corner at its own temperature only. The row
model_temperature holds the same comparison at 0 and 85 C with each corner's
process and supply, through the bench ``model_levels``, which runs the same
MAC and line decks without the comparator's decks and codes. Between the two
rows the model is held at 0 and 85 C with every corner's process and supply,
and at 27 C with the typical one, and at no other temperature or supply. The
following table gives the largest error in counts from the run named in
section 5, the worst being 0.0847 count at ss, 1.08 V and 85 C.

===========  ======  ======
Corner       0 C     85 C
===========  ======  ======
tt_1v20_27c  0.0246  0.0347
ss_1v08_0c   0.0534  0.0847
ff_1v32_85c  0.0183  0.0391
sf_1v08_0c   0.0382  0.0527
fs_1v08_85c  0.0548  0.0604
===========  ======  ======

The model does not carry the comparator's history on SL: after decisions, SL
sits up to 5.7 mV lower (design notes, section 3.6). REF takes the same kick,
so codes are not moved, but the model is compared on V(SL) in the MAC phase
only.

The workload record ``make model-workload`` runs 100,000 random MAC
conversions through the model and the SAR control's RTL over 100 draws of
comparator offset (the sigma of the comparator_offset row) and unit
capacitors (the kit's 0.40%), with the ``.noise`` estimate and reset kT/C
drawn at every decision, seed 1. On the parameters and comparator figures of
the run of section 5 it gave 0 code errors at each of the five corners, and
also 0 at tt_1v20_27c and ff_1v32_85c with the unit sigma raised to the 0.44%
that the count bench measured. With the offset sigma tripled at tt_1v20_27c
it gave 2,293 errors (2.3%), quadrupled 12,561 (12.6%), so the record does
find errors where the budget is spent (design notes, section 3.8).

10 SAR control
==============

sar_ctrl is synthesised and routed by the kit's stock OpenROAD flow with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell. Each
of its five CMPOUT endpoints (four DAC trial bits and bit 0 of the code) takes
CMPOUT through one instantiated and kept sg13g2_a21o_1, and CMPCLK is one kept
sg13g2_nor2b_1 of CLK and the enable. The constraints of the flow are listed
in the following table.

==============================  ==============================================
Constraint                      Value
==============================  ==============================================
clock CLK                       5 ns, 0.05 ns uncertainty
CMPCLK                          combinational generated clock on the gate's
                                output, forwarded on the port
CMPOUT input delay              1.341 ns after CMPCLK rises, 0.337 ns at least,
                                from the decision deck
enable at the CMPCLK gate       data checks with 0.05 ns setup and hold
derate                          5% on cell and net delays, early and late
other inputs                    2.0 ns, 0.1 ns at least, from the mean clock
                                arrival
outputs                         2.0 ns (RSTL 1.5 ns) from the mean clock
                                arrival, 10 fF load
==============================  ==============================================

Before the flow starts, flow/decision.py runs the comparator with its SR
latch (flow/decision.sp) and writes the two CMPOUT delays that the SDC reads,
measured from CMPCLK at the comparator's pin to OUT. The latest is the slower
sign at 1 mV at ss_1v08_0c (1.341 ns), and the earliest is SL at either end of
its swing at ff and 1.32 V, at 85 C and at -40 C (0.337 ns, at -40 C). The
flow stops when the file is missing or holds anything else. The buffer on
CMPOUT is the port's driving cell.

The flow bench in the run of section 5 gave the following figures of the
routed control, in 90 s with its decision deck.

==========================  ==========  ========
Figure                      Value       Limit
==========================  ==========  ========
route violations            0           0
setup slack, slow Liberty   0.4355 ns   >= 0
hold slack, slow Liberty    0.2422 ns   >= 0
setup slack, fast Liberty   0.7332 ns   >= 0
hold slack, fast Liberty    0.0738 ns   >= 0
standard-cell area          3672 um2
==========================  ==========  ========

The flow's own ``make lvs`` fails as installed and was not run; signoff's
checks of the column stand in for layout versus schematic on the drawn parts,
and the routed control has none. The flow uses a single nominal extraction
of its wires.

The logic bench (tests/rtl/logic_bench.sv) runs sar_ctrl around the column
model with a scoreboard that pairs every START with its VALID and checks the
code against the sum, back-to-back conversions, PD and START at every step of
a conversion, weights written in power-down, a comparator whose decisions
come too late and leave its latch on the previous value, and a monitor of
unknown outputs. It also fails when the plates or the DAC lie more than
1/128 count from settled at a rising edge of CMPCLK. In the run of section 5
it took 170 conversions, delivered 160, aborted 10 by reset or power-down, saw
2 late decisions, found the plates at most 0.00004 count and the DAC 0.0008
count from settled, and reported 0 failures.
The reset test (tests/rtl/sar_ctrl_reset_tb.sv) reported 0 unknown outputs
after an asynchronous reset. The planted fault sar_ctrl_lsb_trial_missing,
which leaves bit 0 untried, and the planted fault logic_model_dac_slow, which
doubles the DAC's time constants, make the logic bench report failures.

In the whole-column benches the control's outputs reach the column after the
routed control's delays at the slow Liberty, each rounded towards less
settling time. The following table gives them beside the flow bench's
figures, from the CLK pin to the output pin.

==============================  ===========  ====================================
Outputs                         Bench delay  Flow bench, slow Liberty
==============================  ===========  ====================================
register outputs (ACTQ, EVAL,   1.17 ns      PDA 1.161 ns, DAC[4] 1.139 ns,
HALF, DAC, PDA, CODE, VALID,    after CLK    EVAL 1.119 ns, HALF 1.120 ns
READY)                          rises
RSTL                            1.10 ns      1.070 ns
                                after CLK
                                falls
CMPCLK                          0.49 ns      0.492 ns (clock network)
                                after CLK
                                falls
==============================  ===========  ====================================

The DAC then has 1.82 ns from its pin to the rising edge of CMPCLK. The delays
sit in XSPICE buffers after the co-simulation, and benches/cosim/control_outputs.sv
gives the model's benches the same figures (a test holds the two equal). The
model's line deck gives the slowest DAC group, the 8-unit one, 1.90 ns at
ss_1v08_0c to come within 1/128 count, so at CMPCLK it still lies about 0.01
count from settled there, while every code of the transfer bench at
ss_1v08_0c is right (design notes, section 1.31).

11 Sizer
========

The comparator, the switches and the drivers were sized with the project's
table look-up sizer (doc/sizer.rst). Its tables hold IDS, gm, output
conductance and drain noise per um of width from ngspice sweeps of
sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff, the noise as white plus
flicker at 1 MHz. Sigma VT comes from a Pelgrom fit of mismatch runs at each
corner, each with a seed of its own. A query returns the least-area device
that meets VDS, IDS and its optional limits, including limits that box the
width from both sides, and ``size`` confirms every limit in ngspice. The
following table gives the sizer's figures and the runs that made them.

==========================================  =======================  ==========================
Figure                                      Value                    Run
==========================================  =======================  ==========================
IDS and gm within 5% of ngspice             100% at tt, ss, ff       sign-off bench ``sizer``
A_VT, NMOS (tt, ss, ff)                     3.93, 4.07, 3.80 mV um   ``make tables``
A_VT, PMOS (tt, ss, ff)                     2.23, 2.32, 2.16 mV um   ``make tables``
look-up, one device                         9.41 us                  one ``make sizer-bench``
warm ngspice operating point, one device    79.8 us                  same run
speed-up, one device                        8.5                      same run
speed-up, batch of 60                       7.5                      same run
==========================================  =======================  ==========================

The speed-up is taken against a warm ngspice operating point of the same
device in one process (alter between points), so the sizer's gain lies in its
search, which evaluates the tables at thousands of points in a few vectorised
calls, rather than in one look-up. The benchmark ran on a shared 8-core
machine, where warm operating points took 56 to 80 us over runs.

12 Plots
========

The plots were made by doc/plots.py (``make plots``) from the run folders of
the run of section 5, and are committed beside this datasheet.

.. figure:: transfer.png

   SL - REF before the first decision against the sum, at every corner
   (bench transfer, extracted column). ss, sf and fs, all at 1.08 V, lie on
   top of each other; every sum lies below REF by 16 - N - 1/2 counts of its
   corner.

.. figure:: offset.png

   Input-referred offset of the comparator, 100 fixed-seed mismatch samples at
   each corner (bench comparator_offset, schematic), with each corner's sigma.

.. figure:: wake.png

   Wake-up at ss_1v08_0c (bench wake, extracted column): PD falls, the
   control lowers PDA at the next rising edge, the gated rail of row 0 rises,
   and the first conversion returns VALID with the right code.

.. figure:: cim_column_layout.png

   The drawn cim_column, 41.31 x 92.53 um, from layout/cim_column.py's GDS
   (``make layout-png``).

13 Open items
=============

The items below are not met. The row stands in signoff/pending with its
best figures, and the configuration's run prints it as open. The stretch goal
on energy is printed as missed and gates nothing.

==========================  ===============================================  ==========
Row                         Best figure                                      Limit
==========================  ===============================================  ==========
comparator_offset           1.33 mV (ss_1v08_0c) to 2.72 mV (ff_1v32_85c)    1.32 mV
                            sigma of 100 samples
energy_stretch (goal)       2.775 pJ at tt_1v20_27c                          2.5 pJ
==========================  ===============================================  ==========

The comparator's offset comes from the current factor of its input pair,
which grows with the overdrive that the tail switch sets from the supply
(design notes, 1.8). A larger pair would put the count below its floor, and
cancelling the offset in the reset phase has not been tried. The in-column
threshold carries that offset, and its 20 samples at ff_1v32_85c spread with
about the comparator's sigma. At the 10 ps step that converges it
(design notes, 1.34) the worst sample reads -0.2563 count, 0.0007 count inside
its line, so the row is met with little margin. The wordline drivers, DAC drivers, reset switches and
comparator are not drawn, so their figures come from schematics with
estimated wire loads.
