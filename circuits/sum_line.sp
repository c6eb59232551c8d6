* ==============================================================================
* sum_line.sp
* Reset switches of the sum line and its replica
* ==============================================================================
* SL and REF see identical switches driven from the same nodes, so the channel
* charge released at the sample edge lands on both and cancels at the comparator.
.subckt sum_line RSTL VRST SL REF HMID HMIDR VDD VSS

* control inverters
XC1P   rstlb RSTL VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u  $ drives the two PMOS gates
XC1N   rstlb RSTL VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XC2P   rsts  rstlb VDD VDD  sg13_lv_pmos w=1.20u l=0.13u  $ drives two 2.1 um NMOS gates; edge well under a cycle
XC2N   rsts  rstlb VSS VSS  sg13_lv_nmos w=0.60u l=0.13u

* sum line switch
XSN    SL   rsts  VRST VSS  sg13_lv_nmos w=2.12u l=0.13u  $ 3 kOhm from this half alone at ss, 0 C, VRST 0.40 V (sizer query sum_line.XSN)
XSP    SL   rstlb VRST VDD  sg13_lv_pmos w=0.50u l=0.13u  $ weak at 0.40 V; kept small for the junction on SL

* replica switch, identical
XRN    REF  rsts  VRST VSS  sg13_lv_nmos w=2.12u l=0.13u  $ as XSN
XRP    REF  rstlb VRST VDD  sg13_lv_pmos w=0.50u l=0.13u  $ as XSP

* half unit midpoints
* The half unit is two Cu in series. Its midpoint is reset with the line, so
* it never drifts and the solver sees a DC path.
XHN    HMID  rsts VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ minimum: the node is 20 fF and only needs resetting once a conversion
XHRN   HMIDR rsts VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  $ as XHN, on the replica

* estimated wire loads
Crstlb rstlb VSS  1.0f
Crsts  rsts  VSS  1.5f
.ends sum_line
