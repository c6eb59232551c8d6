<!-- ==========================================================================
     README.md
     abolut, a charge-domain compute-in-memory column
     ========================================================================== -->

# abolut

abolut is a binary charge-domain compute-in-memory column for the IHP SG13G2
1.2 V process. Sixteen 9T cells each store one weight. A conversion multiplies
the weights by sixteen binary activations, sums the products as charge on a
sum line, and returns the sum (0 to 16) as a 5-bit code, seven cycles of a
200 MHz clock after the sample edge. Every unit capacitor, in the cells, the
binary DAC, the half unit and the replica line, is the same 2.5 um square MIM
capacitor, and cells and DAC switch the same supply, so the code depends
neither on VDDA nor on the capacitor corner. A StrongARM comparator compares
the sum line with REF, a replica line of the same units whose plates rest on
VDDA through the same resistance as the plates on the sum line, so the reset
switches' injection and the comparator's kick land on both lines alike.

## 1 Block diagram

The signal path is shown below.

```
 ACT[15:0] --> sar_ctrl --ACTQ,EVAL--> 16 x wl_driver --ACTL[i]--> cim_column (16 x 9T + Cu)
 START, PD,   (VDDD)                                                  | top plates
 CLK, RST_N            --RSTL-------> sum_line (SL, REF reset) ------ SL -------+------- REF
                       --DAC[4:0],HALF--> cdac (bottom-plate drivers) -- DAC and half units on SL
                       --CMPCLK-----> strongarm (+ SR latch) <-- SL, REF
 CODE[4:0], VALID, READY <-- sar_ctrl <--CMPOUT--
 WWL[15:0], BL, BLB --> cim_column            VRST --> sum_line
```

The blocks are listed in the following table. Each is one SPICE subcircuit
under circuits/, built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim.

| Block | File | Contents |
|---|---|---|
| cim_cell | circuits/cim_cell.sp | 6T latch, transmission gate from ACTL to the bottom plate, plate pull-down, one Cu |
| cim_column | circuits/cim_column.sp, layout/cim_column.py | 16 rows, a tied-off dummy row at each end, 31 DAC units, the half unit and the REF replica (typed out by circuits/make_netlists.py); drawn, and simulated from its extracted netlist |
| wl_driver | circuits/wl_driver.sp | NAND of ACTQ and EVAL, output stage on a gated rail, power-down header |
| sum_line | circuits/sum_line.sp | transmission-gate reset switches from VRST to SL and REF, half-unit midpoint reset |
| cdac | circuits/cdac.sp | bottom-plate drivers of the 16, 8, 4, 2 and 1 unit groups and the half unit, a footer under the DAC's NMOS drivers that PDA turns off, plate holders of the REF replica |
| strongarm | circuits/strongarm.sp | StrongARM latch with a PMOS input pair and a NOR latch on its outputs |
| abolut | circuits/abolut.sp | analog top (typed out by circuits/make_netlists.py) |
| sar_ctrl | rtl/sar_ctrl.sv, flow/ | SAR conversion control, SystemVerilog, routed in sg13g2_stdcell by the kit's stock OpenROAD flow |
| column_model | model/column_model.sv | real-number SystemVerilog model of the column and comparator, not part of the IP's netlist |

## 2 Ports

The IP's ports are listed below. Digital inputs are synchronous to CLK.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | cells, drivers, DAC, reset switches and comparator, 1.08 to 1.32 V |
| VDDD | supply | SAR control; from the same source as VDDA and within 50 mV of it |
| VSS | ground | shared |
| VRST | analog input | reset level of SL and REF, 0.40 V, from a source of 1 kOhm or less, decoupled inside by 1.02 pF |
| CLK | input | 200 MHz, 50% duty cycle (the comparator decides while CLK is low) |
| RST_N | input | reset of the SAR control, active low; asserted at once, released through a two-flop synchroniser on CLK, and the reset state is the power-down state |
| PD | input | power-down, active high; the weights are held and can be rewritten |
| START | input | requests a conversion; taken at a rising edge while READY is high |
| ACT[15:0] | input | activations, registered at the sample edge |
| WWL[15:0] | input | write word lines, VDDA levels, low during conversions |
| BL, BLB | input | write bit lines, VDDA levels, both high when no write is in progress |
| CODE[4:0] | output | the sum, 0 to 16 |
| VALID | output | high for one cycle when CODE is new |
| READY | output | high when a START will be taken |

No level shifter sits between the two supplies. The power-down signal PDA is
driven from VDDD and turns off PMOS devices on VDDA (the wordline drivers'
headers; in cdac it drives an inverter on VDDA), so VDDD must not fall more
than 50 mV below VDDA. The leakage row is run once at that difference.

## 3 Layout

layout/cim_column.py is a KLayout script that draws cim_column on SG13G2: the
16 rows of cim_cell, a dummy row at each end, and one array of identical
2.5 um MIM units that holds the cells' units, the DAC, the half unit and the
REF replica, with a row of dummy units above and below. The three SL columns
(the cells' units and two DAC columns) lie side by side and the three REF
columns beyond an empty slot, so that the two inputs of the comparator couple
by 0.8 fF. Each binary DAC group is split between the two DAC columns in
mirrored rows, so that a linear gradient cancels. Under every column the
Metal4 plate lines alternate with VSS lines. Every port is labelled on metal.
The drawn column is 41.31 x 92.53 um, 3822 um2.

```
make layout          # writes build/layout/cim_column.gds (never committed)
make layout-png      # redraws doc/cim_column_layout.png from it
```

`signoff run signoff/cim_column.toml` runs the kit's DRC deck, LVS and
capacitance extraction on it and the bench `column`, which drives the
extracted column through the schematic wordline drivers, DAC and reset
switches with the comparator as its load and holds SL - REF within 0.1 count
of half a count at every sum and corner. layout/rules.py is the project's own
rule script for LU.b (every N+ active outside an n-well within 20 um of a
substrate tie) and the wide-metal spacing rules; it also checks the port
labels against the extracted netlist. signoff/abolut.toml simulates the
extracted column in every deck that holds it.

![cim_column layout](doc/cim_column_layout.png)

## 4 Model and SAR control

model/column_model.sv is a real-number model of the column. It evaluates the
sum-line equation with each plate's own step, the pedestal of the reset
switches, the coupling of SL onto REF and a comparator whose decision time
grows as the logarithm of its input falls, and whose SR latch keeps its last
value when CMPCLK falls before a decision. Its parameters come from block
decks under model/ at the same corner, never from the run it is compared
with. The bench `model` (`python3 -m model.bench`) runs those decks, the MAC
phase of the extracted column for sums 0 to 16 (V(SL) read just before CMPCLK
would rise, with the 16-unit trial applied), and the model under the RTL of
sar_ctrl in Icarus, and prints the largest difference in counts. Each plate
of the model settles with a time constant of its own from the line deck. The
model's benches (model/model_tb.sv, model/workload_tb.sv and the logic bench)
take sar_ctrl and the model wired together as in the IP from
model/column_system.sv, the control's outputs arriving after the routed
control's delays (benches/cosim/control_outputs.sv, the figures that the
whole-column decks use). The bench `model_levels` runs the same MAC and line
decks at 0 and 85 C at every corner (row model_temperature).

The bench `logic` (benches/logic.sh) runs two Icarus benches. The
self-checking bench tests/rtl/logic_bench.sv runs sar_ctrl around the model
with a scoreboard that pairs every START with its VALID, back-to-back
conversions, PD and START at every step of a conversion, weights written in
power-down, a comparator whose decisions come too late, a check that the
plates and the DAC lie within 1/128 count of settled at every CMPCLK, and a
monitor of unknown outputs. The reset test tests/rtl/sar_ctrl_reset_tb.sv fails on any
unknown output after an asynchronous reset. The bench `flow` (flow/run.sh)
runs the comparator's decision deck for CMPOUT's input delays (flow/decision.py),
then the kit's stock OpenROAD flow on sar_ctrl with the slow and fast Liberty,
a 5% derate, a 5 ns clock and a generated clock on the CMPCLK gate, and
prints route violations and setup and hold slack at both corners.

## 5 Results

The tables below give every row of the two sign-off configurations with its
figure at each corner, from the whole runs of `signoff run
signoff/abolut.toml` and `signoff run signoff/cim_column.toml` that `.ci/run`
made side by side on a fresh clone with an empty HOME (26 December 2026,
started 02:40 UTC, on the commit that lets the model take a plate step within
its settling band at once),
with the limits beside them. The circuits, layout, decks and configurations
of that clone are those here. In the Source column, "extracted column" marks
a bench that simulated cim_column from its extracted layout with the other
blocks (wordline drivers, DAC, reset switches, comparator and kit buffers) as
schematics; "schematic" marks a bench that holds no column (the cell alone
and the comparator benches); "model against extracted column" marks the
model bench, whose figure compares the real-number model with the extracted
column's MAC phase at the same corner; "RTL in Icarus" marks the logic bench
and the reset test of sar_ctrl; "routed control" marks the flow bench's
figures from the routed sar_ctrl; "command on the drawn layout" marks the
rows of the project's own rule script, which reads the GDS; and "command"
marks the sizer's own bench. Where a row holds several runs at a corner
(mismatch samples), the worst is given. The tables were written by
doc/results_table.py from those runs' spec/values.csv and run folders. The
last clean-clone run, started 13:17 UTC the same day with the shared folder
beside the clone, after changes to the documents alone, gave the same tables
from the same script.

| Row | Limit | Run | Source | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | sf_1v08_0c | fs_1v08_85c |
|---|---|---|---|---|---|---|---|---|
| function_typical | <= 0 codes | function | extracted column | 0 |  |  |  |  |
| function | <= 0 codes | function | extracted column | 0 | 0 | 0 | 0 | 0 |
| mac_transfer | <= 0 codes | transfer | extracted column | 0 | 0 | 0 | 0 | 0 |
| mismatch | <= 0 codes | transfer | extracted column | 0 (worst of 20) |  |  |  |  |
| conversion_time | <= 40 ns | transfer | extracted column |  | 31.3 |  |  |  |
| wake_up | <= 20 ns | wake | extracted column | 7.463 | 7.463 | 7.463 | 7.463 | 7.463 |
| wake_up_stretch | <= 10 ns | wake | extracted column | 7.463 | 7.463 | 7.463 | 7.463 | 7.463 |
| leakage | <= 100 nA | leakage | extracted column |  |  | 55.2 |  |  |
| energy | <= 4 pJ | transfer | extracted column | 2.775 |  |  |  |  |
| energy_stretch | <= 2.5 pJ | transfer | extracted column | 2.775 unmet |  |  |  |  |
| model | <= 0.25 counts | model | model against extracted column | 0.02686 | 0.0534 | 0.0391 | 0.03816 | 0.06042 |
| sizer_agreement | >= 95 % | sizer | command | 100 | 100 | 100 |  |  |
| logic_bench | <= 0 checks | logic | RTL in Icarus | 0 |  |  |  |  |
| logic_reset | <= 0 outputs | logic | RTL in Icarus | 0 |  |  |  |  |
| flow_routed | <= 0 violations | flow | routed control | 0 |  |  |  |  |
| flow_setup_slow | >= 0 ns | flow | routed control | 0.4355 |  |  |  |  |
| flow_hold_slow | >= 0 ns | flow | routed control | 0.2422 |  |  |  |  |
| flow_setup_fast | >= 0 ns | flow | routed control | 0.7332 |  |  |  |  |
| flow_hold_fast | >= 0 ns | flow | routed control | 0.0738 |  |  |  |  |
| leakage_drift | <= 2 % | leakage | extracted column |  |  | 0.06661 |  |  |
| leakage_supply_split | <= 100 nA | leakage | extracted column |  |  | 70.82 (vdd_logic=1.27) |  |  |
| cell_write | <= 0 errors | cell | schematic | 0 | 0 | 0 | 0 | 0 |
| cell_leakage | <= 2 nA | cell | schematic |  |  | 0.8694 |  |  |
| count | >= 19.3 mV | count | extracted column | 21.47 | 19.74 | 23.11 | 19.34 | 19.51 |
| unit_match | -1 to 1 % | count | extracted column | -0.1802 | -0.165 | -0.2005 | -0.1802 | -0.1807 |
| plate_settle | <= 1.5 ns | settle | extracted column | 0.863 | 1.179 | 0.8714 | 1.014 | 1.099 |
| dac_settle | <= 2 ns | settle | extracted column | 1.223 | 1.683 | 1.122 | 1.569 | 1.521 |
| reset_residue | <= 0.0078 counts | settle | extracted column | 4.055e-06 | 8.966e-05 | 1.138e-05 | 1.912e-05 | 3.721e-05 |
| cells_leakage | <= 40 nA | block_leakage | extracted column |  |  | 13.98 |  |  |
| driver_leakage | <= 20 nA | block_leakage | extracted column |  |  | 19.28 |  |  |
| converter_leakage | <= 20 nA | block_leakage | extracted column |  |  | 19.56 |  |  |
| count_latches | <= 0 rows | count | extracted column | 0 | 0 | 0 | 0 | 0 |
| settle_latches | <= 0 rows | settle | extracted column | 0 | 0 | 0 | 0 | 0 |
| block_leakage_latches | <= 0 rows | block_leakage | extracted column |  |  | 0 |  |  |
| cell_latch | <= 0 nodes | cell | schematic | 0 | 0 | 0 | 0 | 0 |
| function_latches | <= 0 rows | function | extracted column | 0 | 0 | 0 | 0 | 0 |
| transfer_latches | <= 0 rows | transfer | extracted column | 0 | 0 | 0 | 0 | 0 |
| wake_latches | <= 0 rows | wake | extracted column | 0 | 0 | 0 | 0 | 0 |
| leakage_latches | <= 0 rows | leakage | extracted column |  |  | 0 |  |  |
| function_controller | <= 0 outputs | function | extracted column | 0 | 0 | 0 | 0 | 0 |
| transfer_controller | <= 0 outputs | transfer | extracted column | 0 | 0 | 0 | 0 | 0 |
| wake_controller | <= 0 outputs | wake | extracted column | 0 | 0 | 0 | 0 | 0 |
| leakage_controller | <= 0 outputs | leakage | extracted column |  |  | 0 |  |  |
| wake_rails_discharged | <= 100 mV | wake | extracted column | 0.6764 | 0.0409 | 40.19 | 0.4162 | 5.385 |
| comparator_history | -0.5 to 0.5 mV | comparator_history | schematic | 0.2234 | 0.1257 | 0.2966 | 0.1672 | 0.1501 |
| column_threshold_mismatch | -0.257 to 0.257 counts | column_threshold | extracted column |  |  | -0.2563 (worst of 20) |  |  |
| column_threshold_latches | <= 0 nodes | column_threshold | extracted column | 0 | 0 | 0 | 0 | 0 |
| kickback_residue | -0.052 to 0.052 counts | column_threshold | extracted column | -0.002306 | -0.001615 | -0.007459 | -0.01895 | -0.00233 |
| comparator_decision | <= 1.1 ns | comparator_delay | schematic | 0.564 | 0.9558 | 0.4095 | 0.6602 | 0.791 |
| comparator_offset | <= 1.32 mV | comparator_offset | schematic | 1.725 (sigma of 100 samples) unmet | 1.333 (sigma of 100 samples) unmet | 2.717 (sigma of 100 samples) unmet | 1.552 (sigma of 100 samples) unmet | 1.583 (sigma of 100 samples) unmet |
| comparator_noise | <= 0.083 counts | comparator_noise | schematic | 0.05038 | 0.05513 | 0.05143 | 0.05064 | 0.06498 |
| model_half_unit | 0.4 to 0.6 counts | model | model against extracted column | 0.5381 | 0.5356 | 0.5417 | 0.5382 | 0.5381 |
| model_temperature | <= 0.25 counts | model_levels | model against extracted column | 0.03468 (worst of 2) | 0.08471 (worst of 2) | 0.0391 (worst of 2) | 0.05267 (worst of 2) | 0.06042 (worst of 2) |

| Row | Limit | Run | Source | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | sf_1v08_0c | fs_1v08_85c |
|---|---|---|---|---|---|---|---|---|
| centring | <= 0.1 counts | column | extracted column | 0.0406 | 0.0376 | 0.0436 | 0.0405 | 0.0404 |
| tie_distance | <= 0 violations | rules | command on the drawn layout | 0 |  |  |  |  |
| wide_metal_spacing | <= 0 violations | rules | command on the drawn layout | 0 |  |  |  |  |

The comparator noise row is an estimate from `.noise` at the end of the
integration phase, with the reset kT/C of SL and REF added, because ngspice
has no periodic noise analysis and its devices are silent in a transient.
abolut ends SIGNOFF OPEN: every row that fails stands in signoff/pending with
its reason, and cim_column ends SIGNOFF PASS. In short, the comparator's
offset is over its 1.32 mV budget at every corner (from 1.33 mV at ss to
2.72 mV at ff, 100 samples each), while the in-column threshold that carries
it stays inside its share of the error budget at ff_1v32_85c (-0.2563 count
against 0.257) and every code of the 20 mismatch samples at tt_1v20_27c is
right; and the energy of 2.77 pJ misses its 2.5 pJ stretch goal. The converter's leakage line is met since a footer that PDA turns off
sits under the DAC's NMOS plate drivers (19.56 nA against 20 nA), and the
column draws 55.2 nA in power-down. The model follows the extracted column's
sum line within 0.061 count at every corner, and within 0.085 count at 0 and
85 C at every corner's process and supply, the logic bench and the reset
test find no failure and no unknown output, and the routed control has no
violation and positive setup and hold slack at the slow and fast Liberty. The
datasheet (doc/datasheet.rst) gives the error budget, energy, leakage and
area.

The four planted faults of the specification and the project's own late DAC
are [[fault]] entries of the two configurations, each a patch under tests/faults/ that signoff applies to a
copy of the project and that must turn a passing row into a failing one. In
the runs above every one was caught (faults: 4 of 4 in abolut, 1 of 1 in
cim_column).

| Fault | Slip | Caught by |
|---|---|---|
| cdac_half_width_driver | the 16-unit DAC group's plate drivers carry the 8-unit stage's widths | dac_settle (settle bench, extracted column) |
| sum_line_half_midpoint_phase | the half unit's midpoint reset is gated by the inverted phase, so the half unit adds nothing | model_half_unit (model bench's block run) |
| layout_tie_row_offset | every cell row's substrate tie is drawn at the column's origin | tie_distance (project's rule script on the drawn layout) |
| sar_ctrl_lsb_trial_missing | the bit-0 trial leaves the 1-unit plate at VDDA | logic_bench (logic bench around the model) |
| logic_model_dac_slow | the DAC's drivers at half strength, its time constants in the model doubled | logic_bench (DAC not settled at CMPCLK after the routed delays) |

The last clean-clone `.ci/run` (13:17 UTC) took 29.5 minutes (1,769 s) and
219 CPU minutes; the run of 02:40 UTC, with the same benches, took 34.3 minutes
and 257 CPU minutes. The 30-minute aim on 8 cores is met in the last run, but
219 CPU minutes is over CI's 150 and the plan's 180, so the landing on a
2-core machine is not shown, and the cost stands in signoff/pending (design
notes, section 2).

## 6 Getting started

The project needs ngspice 45 with its Icarus co-simulation library (ivlng),
Icarus Verilog, KLayout, Magic and Netgen, GNU make, Python 3 with the
packages of requirements.txt (every make target installs them when
requirements.txt is newer than its stamp), the IHP SG13G2 PDK under
`$PDK_ROOT`, OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`
(`.ci/run` takes /opt/orfs/flow when it is unset), and `signoff`, the
project's sign-off command. signoff judges the benches and prints a verdict as
its last line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list (signoff/pending), which also names every part not built
yet.

One conversion run at the typical corner, which prints the codes that the
transistor column returned against the expected sums:

```
make conversion
```

The tests (Icarus test of the SAR control, the stimulus player, the pytest
suites and the sizer's recorded queries):

```
make test
```

CI runs `.ci/run`, which installs the Python packages, checks the tools,
builds what signoff reads (`make all`), and then runs `signoff run` whole on
signoff/abolut.toml and signoff/cim_column.toml side by side, with `make test`
beside them; it fails if the tests or either run fails. Every package named by the specification was
available, so nothing stands in for one.

Records are made outside CI, each a make target whose results are kept in
doc/design_notes.rst (section 3), as the following table lists.

| Target | Record |
|---|---|
| `make crossings` | each block's short benches at the corners that cross the locked ones (slow and cold at high supply, fast and hot at low supply, and the passives against the transistors) |
| `make halve-step` | every deck bench at one corner with its largest time step halved, beside the same run at the decks' steps |
| `make energy-split` | one conversion of a sum of 16 with each block on a supply of its own (benches/energy.sp) |
| `make model-workload` | a random MAC workload through the model over mismatch draws, with the comparator's offset samples and `.noise` estimate, giving a code-error rate |
| `make sizer-bench` | the sizer's look-ups timed against warm ngspice operating points |
| `make plots` | the datasheet's plots from the last whole run of signoff/abolut.toml |

## 7 Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the datasheet: design, ports, timing, characteristics at every corner, error budget, energy, leakage, area, model, control and sizer |
| doc/design_review.rst | findings of the design review, their fixes and covering runs |
| doc/design_notes.rst | design failures met on the way, with cause and fix, and the CPU table |
| doc/sizer.rst | the table look-up sizer |
