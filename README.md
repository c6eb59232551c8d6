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
| cdac | circuits/cdac.sp | bottom-plate drivers of the 16, 8, 4, 2 and 1 unit groups and the half unit, plate holders of the REF replica |
| strongarm | circuits/strongarm.sp | StrongARM latch with a PMOS input pair and a NOR latch on its outputs |
| abolut | circuits/abolut.sp | analog top (typed out by circuits/make_netlists.py) |
| sar_ctrl | rtl/sar_ctrl.sv | SAR conversion control, SystemVerilog |

## 2 Ports

The IP's ports are listed below. Digital inputs are synchronous to CLK.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | cells, drivers, DAC, reset switches and comparator, 1.08 to 1.32 V |
| VDDD | supply | SAR control; from the same source as VDDA and within 50 mV of it |
| VSS | ground | shared |
| VRST | analog input | reset level of SL and REF, 0.40 V, from a source of 1 kOhm or less |
| CLK | input | 200 MHz |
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
driven from VDDD and turns off PMOS devices on VDDA, so VDDD must not fall more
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

## 4 Results

The tables below give every row of the two sign-off configurations with its
figure at each corner, from the whole runs of `signoff run
signoff/abolut.toml` and `signoff run signoff/cim_column.toml` that `.ci/run`
made on a fresh clone whose circuits, layout, benches and configurations are
those here, with the limits beside them. In the
Source column, "extracted column" marks a bench that simulated cim_column from
its extracted layout with the other blocks (wordline drivers, DAC, reset
switches, comparator and kit buffers) as schematics; "schematic" marks a bench
that holds no column (the cell alone and the comparator benches); "command on
the drawn layout" marks the rows of the project's own rule script, which reads
the GDS; the sizer row comes from its own command bench, and "not run" marks a
part that is not built yet. No figure comes from the model, which is not built
yet. Where a row holds several
runs at a corner (mismatch samples), the worst is given. The tables were
written by doc/results_table.py from those runs' spec/values.csv and run
folders.

| Row | Limit | Run | Source | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | sf_1v08_0c | fs_1v08_85c |
|---|---|---|---|---|---|---|---|---|
| function_typical | <= 0 codes | function | extracted column | 0 |  |  |  |  |
| function | <= 0 codes | function | extracted column | 0 | 0 | 0 | 0 | 0 |
| mac_transfer | <= 0 codes | transfer | extracted column | 0 | 0 | 0 | 0 | 0 |
| mismatch | <= 0 codes | transfer | extracted column | 0 (worst of 20) |  |  |  |  |
| conversion_time | <= 40 ns | transfer | extracted column |  | 30.55 |  |  |  |
| wake_up | <= 20 ns | wake | extracted column | 6.999 | 6.951 | 7.04 | 6.982 | 6.981 |
| wake_up_stretch | <= 10 ns | wake | extracted column | 6.999 | 6.951 | 7.04 | 6.982 | 6.981 |
| leakage | <= 100 nA | leakage | extracted column |  |  | 65.26 |  |  |
| energy | <= 4 pJ | transfer | extracted column | 2.764 |  |  |  |  |
| energy_stretch | <= 2.5 pJ | transfer | extracted column | 2.764 unmet |  |  |  |  |
| model | <= 0.25 counts | model | not run |  |  |  |  |  |
| sizer_agreement | >= 95 % | sizer | command | 100 | 100 | 100 |  |  |
| logic_bench | <= 0 checks | logic | not run |  |  |  |  |  |
| logic_reset | <= 0 outputs | logic | not run |  |  |  |  |  |
| flow_routed | <= 0 violations | flow | not run |  |  |  |  |  |
| flow_setup_slow | >= 0 ns | flow | not run |  |  |  |  |  |
| flow_hold_slow | >= 0 ns | flow | not run |  |  |  |  |  |
| flow_setup_fast | >= 0 ns | flow | not run |  |  |  |  |  |
| flow_hold_fast | >= 0 ns | flow | not run |  |  |  |  |  |
| leakage_drift | <= 2 % | leakage | extracted column |  |  | 0.05633 |  |  |
| leakage_supply_split | <= 100 nA | leakage | extracted column |  |  | 80.34 (vdd_logic=1.27) |  |  |
| cell_write | <= 0 errors | cell | schematic | 0 | 0 | 0 | 0 | 0 |
| cell_leakage | <= 2 nA | cell | schematic |  |  | 0.8694 |  |  |
| count | >= 19.3 mV | count | extracted column | 21.47 | 19.74 | 23.11 | 19.34 | 19.51 |
| unit_match | -1 to 1 % | count | extracted column | -0.1802 | -0.165 | -0.2005 | -0.1802 | -0.1808 |
| plate_settle | <= 1.5 ns | settle | extracted column | 0.8233 | 1.182 | 0.8431 | 0.9899 | 1.043 |
| dac_settle | <= 2 ns | settle | extracted column | 1.058 | 1.491 | 0.9952 | 1.438 | 1.281 |
| reset_residue | <= 0.0078 counts | settle | extracted column | 4.348e-07 | 7.401e-05 | 4.857e-06 | 1.329e-05 | 2.579e-05 |
| cells_leakage | <= 40 nA | block_leakage | extracted column |  |  | 13.98 |  |  |
| driver_leakage | <= 20 nA | block_leakage | extracted column |  |  | 19.28 |  |  |
| converter_leakage | <= 20 nA | block_leakage | extracted column |  |  | 27.61 unmet |  |  |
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
| wake_rails_discharged | <= 100 mV | wake | extracted column | 0.6792 | 0.04109 | 40.34 | 0.418 | 5.408 |
| comparator_history | -0.5 to 0.5 mV | comparator_history | schematic | 0.2234 | 0.1257 | 0.2966 | 0.1672 | 0.1501 |
| column_threshold_mismatch | -0.257 to 0.257 counts | column_threshold | extracted column |  |  | 0.2851 (worst of 20) unmet |  |  |
| column_threshold_latches | <= 0 nodes | column_threshold | extracted column | 0 | 0 | 0 | 0 | 0 |
| kickback_residue | -0.052 to 0.052 counts | column_threshold | extracted column | 0.005323 | 0.00283 | 0.0002909 | -0.01251 | 0.003966 |
| comparator_decision | <= 1.1 ns | comparator_delay | schematic | 0.564 | 0.9558 | 0.4095 | 0.6602 | 0.791 |
| comparator_offset | <= 1.32 mV | comparator_offset | schematic | 1.725 (sigma of 100 samples) unmet | 1.334 (sigma of 100 samples) unmet | 2.717 (sigma of 100 samples) unmet | 1.552 (sigma of 100 samples) unmet | 1.583 (sigma of 100 samples) unmet |
| comparator_noise | <= 0.083 counts | comparator_noise | schematic | 0.05038 | 0.05513 | 0.05143 | 0.05064 | 0.06498 |

| Row | Limit | Run | Source | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | sf_1v08_0c | fs_1v08_85c |
|---|---|---|---|---|---|---|---|---|
| centring | <= 0.1 counts | column | extracted column | 0.0405 | 0.0376 | 0.0436 | 0.0405 | 0.0405 |
| tie_distance | <= 0 violations | rules | command on the drawn layout | 0 |  |  |  |  |
| wide_metal_spacing | <= 0 violations | rules | command on the drawn layout | 0 |  |  |  |  |

The comparator noise row is an estimate from `.noise` at the end of the
integration phase, with the reset kT/C of SL and REF added, because ngspice
has no periodic noise analysis and its devices are silent in a transient.
abolut ends SIGNOFF OPEN: every row that fails stands in signoff/pending with
its reason, and cim_column ends SIGNOFF PASS. In short, the comparator's
offset is over its 1.32 mV budget at every corner (from 1.33 mV at ss to
2.72 mV at ff, 100 samples each), so the in-column threshold of 3 of the 20
samples at ff_1v32_85c lies outside its share of the error budget, while every
code of the 20 mismatch samples at tt_1v20_27c is right; the DAC drivers, the
reset switches and the comparator leak 27.6 nA in power-down against their
20 nA line, within the column's 100 nA; and the energy of 2.76 pJ misses its
2.5 pJ stretch goal. The model, the logic bench, the reset test and the flow
are not built yet.

## 5 Getting started

The project needs ngspice 45 with its Icarus co-simulation library (ivlng),
Icarus Verilog, KLayout, Magic and Netgen, GNU make, Python 3 with the
packages of requirements.txt (every make target installs them when
requirements.txt is newer than its stamp), the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff judges the benches and prints a verdict as its last line.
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

CI runs `.ci/run`, which installs the Python packages, checks the tools, runs
`make test`, and then runs `signoff run` whole on signoff/abolut.toml and
signoff/cim_column.toml. Every package named by the specification was
available, so nothing stands in for one.

Two records are made outside CI, each a make target whose results are kept in
doc/design_notes.rst (section 3): `make crossings` runs each block's short
benches at the corners that cross the locked ones (slow and cold at high
supply, fast and hot at low supply, and the passives against the
transistors), and `make halve-step` runs every bench at one corner with its
largest time step halved beside the same run at the decks' steps.

## 6 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design review, their fixes and covering runs |
| doc/design_notes.rst | design failures met on the way, with cause and fix, and the CPU table |
| doc/sizer.rst | the table look-up sizer |
