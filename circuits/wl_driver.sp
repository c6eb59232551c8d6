* ==============================================================================
* wl_driver.sp
* Activation wordline driver with power-down header
* ==============================================================================
* The output stage sources through the header, so in power-down two off PMOS
* stand in series. A single 1 um PMOS of minimum length leaks 4.3 nA at ff,
* 85 C, 1.32 V, hence the long devices. The NAND keeps ACTL low
* through the output NMOS, because EVAL is held low in power-down.
.subckt wl_driver ACTQ EVAL PDA ACTL VDD VSS

* gating with EVAL
XNP1   nb   ACTQ VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u  $ drives only the output stage gates
XNP2   nb   EVAL VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u  $ as XNP1
XNN1   nb   EVAL nx   VSS  sg13_lv_nmos w=0.50u l=0.13u  $ series pair, stacked in power-down; pulls the 8 fF gate of XOP
XNN2   nx   ACTQ VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u  $ as XNN1

* output stage onto ACTL
XHDR   vgate PDA VDD  VDD  sg13_lv_pmos w=2.73u l=0.30u  $ header, 2 kOhm at ss (sizer query wl_driver.XHDR); long for leakage
XOP    ACTL nb   vgate VDD sg13_lv_pmos w=2.73u l=0.30u  $ 2 kOhm at ss (sizer query wl_driver.XOP); ACTL is one TG and Cu, about 15 fF
XON    ACTL nb   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u  $ the fall only has to be back by the next sample

* estimated wire loads
Cnb    nb    VSS  0.5f
Cvgate vgate VSS  0.5f
.ends wl_driver
