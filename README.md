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
| cim_column | circuits/cim_column.sp | 16 rows, a tied-off dummy row at each end, 31 DAC units, the half unit and the REF replica (typed out by circuits/make_netlists.py) |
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
| RST_N | input | asynchronous reset of the SAR control, active low |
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

## 3 Results

The table below gives every row of the sign-off configuration with its
figure at each corner, from the whole run of `signoff run
signoff/abolut.toml` that `.ci/run` made on a fresh clone of these circuits
and benches, with the locked limits beside it. Every analog figure comes from the
schematic, with estimated wire loads and no extracted layout. The sizer row
comes from its own command bench, and "not run" marks a part that is not built
yet. Where a row holds several runs at a corner (mismatch samples), the worst
is given. The table was written by doc/results_table.py from that run's
spec/values.csv.

| Row | Limit | Run | Source | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | sf_1v08_0c | fs_1v08_85c |
|---|---|---|---|---|---|---|---|---|
| function_typical | <= 0 codes | function | schematic | 0 |  |  |  |  |
| function | <= 0 codes | function | schematic | 0 | 0 | 0 | 0 | 0 |
| mac_transfer | <= 0 codes | transfer | schematic | 0 | 0 | 0 | 0 | 0 |
| mismatch | <= 0 codes | transfer | schematic | 7 (worst of 20) unmet |  |  |  |  |
| conversion_time | <= 40 ns | transfer | schematic |  | 30.58 |  |  |  |
| wake_up | <= 20 ns | wake | schematic | 7.004 | 6.918 | 7.036 | 6.975 | 6.991 |
| wake_up_stretch | <= 10 ns | wake | schematic | 7.004 | 6.918 | 7.036 | 6.975 | 6.991 |
| leakage | <= 100 nA | leakage | schematic |  |  | 48.6 |  |  |
| energy | <= 4 pJ | transfer | schematic | 2.103 |  |  |  |  |
| energy_stretch | <= 2.5 pJ | transfer | schematic | 2.103 |  |  |  |  |
| model | <= 0.25 counts | model | not run |  |  |  |  |  |
| sizer_agreement | >= 95 % | sizer | command | 100 | 100 | 100 |  |  |
| logic_bench | <= 0 checks | logic | not run |  |  |  |  |  |
| logic_reset | <= 0 outputs | logic | not run |  |  |  |  |  |
| flow_routed | <= 0 violations | flow | not run |  |  |  |  |  |
| flow_setup_slow | >= 0 ns | flow | not run |  |  |  |  |  |
| flow_hold_slow | >= 0 ns | flow | not run |  |  |  |  |  |
| flow_setup_fast | >= 0 ns | flow | not run |  |  |  |  |  |
| flow_hold_fast | >= 0 ns | flow | not run |  |  |  |  |  |
| leakage_drift | <= 2 % | leakage | schematic |  |  | 0.0757 |  |  |
| leakage_supply_split | <= 100 nA | leakage | schematic |  |  | 62.18 (vdd_logic=1.27) |  |  |
| cell_write | <= 0 errors | cell | schematic | 0 | 0 | 0 | 0 | 0 |
| cell_leakage | <= 2 nA | cell | schematic |  |  | 0.8694 |  |  |
| count | >= 19.3 mV | count | schematic | 20.88 | 19.26 unmet | 22.43 | 18.79 unmet | 18.96 unmet |
| unit_match | -1 to 1 % | count | schematic | 0.001043 | -0.0004833 | -0.004803 | 0.0002548 | -0.0009415 |
| plate_settle | <= 1.5 ns | settle | schematic | 0.848 | 1.316 | 0.7136 | 0.8773 | 1.114 |
| dac_settle | <= 2 ns | settle | schematic | 1.009 | 1.458 | 0.9061 | 1.377 | 1.219 |
| reset_residue | <= 0.0078 counts | settle | schematic | 2.099e-06 | 4.393e-05 | 1.124e-06 | 2.547e-05 | 9.294e-06 |
| cells_leakage | <= 40 nA | block_leakage | schematic |  |  | 14.14 |  |  |
| driver_leakage | <= 20 nA | block_leakage | schematic |  |  | 19.28 |  |  |
| converter_leakage | <= 20 nA | block_leakage | schematic |  |  | 19.27 |  |  |
| kickback_residue | -0.052 to 0.052 counts | column_threshold | schematic | -0.01476 | -0.00552 | -0.0491 | -0.03582 | -0.00975 |
| comparator_decision | <= 1.1 ns | comparator_delay | schematic | 0.5634 | 0.9556 | 0.4101 | 0.6598 | 0.7911 |
| comparator_offset | <= 1.32 mV | comparator_offset | schematic | 1.725 (sigma of 100 samples) unmet | 1.334 (sigma of 100 samples) unmet | 2.717 (sigma of 100 samples) unmet | 1.552 (sigma of 100 samples) unmet | 1.583 (sigma of 100 samples) unmet |
| comparator_noise | <= 0.083 counts | comparator_noise | schematic | 0.04482 | 0.05033 | 0.04471 | 0.04543 | 0.05921 |

The comparator noise row is an estimate from `.noise` at the end of the
integration phase, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The open rows are listed with their
reasons in signoff/pending. In short,
the count at the decision instant is 0.5 to 2.6% below its floor at the slow
corners, the comparator's offset is over its 1.32 mV budget at every corner
(from 1.33 mV at ss to 2.72 mV at ff, 100 samples each), and one of the 20
mismatch samples reads seven codes one low. The model, the
logic bench, the reset test, the flow, the column layout and the planted
faults are not built yet.

## 4 Getting started

The project needs ngspice 45 with its Icarus co-simulation library (ivlng),
Icarus Verilog, GNU make, Python 3 with the packages of requirements.txt, the
IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. signoff judges the benches and prints a verdict as its last line.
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
`make test` and then `signoff run signoff/abolut.toml` whole. Every package
named by the specification was available, so nothing stands in for one.

## 5 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design review, their fixes and covering runs |
| doc/design_notes.rst | design failures met on the way, with cause and fix, and the CPU table |
| doc/sizer.rst | the table look-up sizer |
