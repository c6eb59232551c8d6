* ==============================================================================
* strongarm.sp
* StrongARM latch comparator with PMOS input pair
* ==============================================================================
* DP, DM and OP, OM reset to VSS while CLK is low. om wins and OUT rises when
* INP is above INM. The NOR latch holds OUT through the reset phase.
.subckt strongarm INP INM CLK OUT VDD VSS

* clock inverter
XIN1   clkb CLK  stack VSS  sg13_lv_nmos w=1.77u l=0.13u        $ 0.5 kOhm each, clkb falls in 20 ps (sizer query strongarm.XIN1); stacked for leakage
XIN2   stack CLK VSS   VSS  sg13_lv_nmos w=1.77u l=0.13u        $ as XIN1
XIP    clkb CLK  VDD  VDD  sg13_lv_pmos w=0.52u l=0.13u        $ 5 kOhm, the reset has the whole low phase (sizer query strongarm.XIP)

* tail switch
XT     tail clkb VDD  VDD  sg13_lv_pmos w=2.88u l=0.20u ng=2   $ 100 uA at 0.15 V drop (sizer query strongarm.XT); low current for gm/ID

* input pair
XP1    dp   INP  tail VDD  sg13_lv_pmos w=32.8u l=0.21u ng=16  $ 6.9 um2, 0.88 mV sigma VT by the ss fit; kept under the query's 35.5 um for the count floor (sizer query strongarm.XP1)
XP2    dm   INM  tail VDD  sg13_lv_pmos w=32.8u l=0.21u ng=16  $ as XP1

* cross-coupled pair
XCP1   op   om   dp   VDD  sg13_lv_pmos w=3.64u l=0.13u ng=2   $ 0.4 mS at mid-rail (sizer query strongarm.XCP1)
XCP2   om   op   dm   VDD  sg13_lv_pmos w=3.64u l=0.13u ng=2   $ as XCP1
XCN1   op   om   VSS  VSS  sg13_lv_nmos w=1.31u l=0.30u        $ 0.3 mS at mid-rail (sizer query strongarm.XCN1); L 0.3 for a lower VT
XCN2   om   op   VSS  VSS  sg13_lv_nmos w=1.31u l=0.30u        $ as XCN1

* reset switches
XRDP   dp   clkb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u        $ 11.5 kOhm, 25 fF to 1 mV in 2 ns (sizer query strongarm.XRDP)
XRDM   dm   clkb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u        $ as XRDP
XROP   op   clkb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u        $ 29 kOhm for 10 fF (sizer query strongarm.XROP)
XROM   om   clkb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u        $ as XROP

* NOR latch
* op and om are both low during reset, so the latch holds the last decision.
XLAP1  na   op   VDD  VDD  sg13_lv_pmos w=0.80u l=0.20u        $ series pair pulls OUT up; L 0.2 cuts the off current 4x
XLAP2  OUT  qb   na   VDD  sg13_lv_pmos w=0.80u l=0.20u        $ as XLAP1
XLAN1  OUT  op   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ small load on op
XLAN2  OUT  qb   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ as XLAN1
XLBP1  nb   om   VDD  VDD  sg13_lv_pmos w=0.80u l=0.20u        $ mirror of XLAP1
XLBP2  qb   OUT  nb   VDD  sg13_lv_pmos w=0.80u l=0.20u        $ mirror of XLAP2
XLBN1  qb   om   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ mirror of XLAN1
XLBN2  qb   OUT  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        $ mirror of XLAN2

* estimated wire loads
Cclkb  clkb VSS  3.0f
Ctail  tail VSS  2.0f
Cdp    dp   VSS  1.0f
Cdm    dm   VSS  1.0f
Cop    op   VSS  1.5f
Com    om   VSS  1.5f
Cqb    qb   VSS  0.5f
.ends strongarm
