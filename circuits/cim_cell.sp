* ==============================================================================
* cim_cell.sp
* 9T compute-in-memory cell with unit capacitor
* ==============================================================================
* The cell is written through BL and BLB only; it is never read through them.
* Q high is a weight of one, which lets ACTL onto the bottom plate BP.
.subckt cim_cell WWL BL BLB ACTL SL VDD VSS

* latch
XPUQ   q    qb   VDD  VDD  sg13_lv_pmos w=0.15u l=0.30u  $ weak and long: the access device wins at sf, 1.08 V, 0 C, and off-current falls 13x
XPUQB  qb   q    VDD  VDD  sg13_lv_pmos w=0.15u l=0.30u  $ mirror of XPUQ
XPDQ   q    qb   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ holds the zero against the bit line precharged high
XPDQB  qb   q    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  $ mirror of XPDQ

* write access
XAQ    BL   WWL  q    VSS  sg13_lv_nmos w=0.30u l=0.13u  $ twice the pull-up width at a third of its length
XAQB   BLB  WWL  qb   VSS  sg13_lv_nmos w=0.30u l=0.13u  $ mirror of XAQ

* activation gate and plate pull-down
XTGN   ACTL q    bp   VSS  sg13_lv_nmos w=0.30u l=0.13u  $ 3.5 kOhm at the low end of the edge, ss (sizer query cim_cell.XTGN)
XTGP   ACTL qb   bp   VDD  sg13_lv_pmos w=0.76u l=0.13u  $ 3.5 kOhm at the high end, ss (sizer query cim_cell.XTGP)
XPD    bp   qb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ holds BP at VSS for a weight of zero; only sees coupling from SL

* unit capacitor, top plate on the sum line
XCU    SL   bp   cap_cmim w=2.5u l=2.5u                    $ Cu, 9.8 fF: one count of VDDA x Cu / Ctot

.ends cim_cell
