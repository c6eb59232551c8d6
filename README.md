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

RESULTS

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
