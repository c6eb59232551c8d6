* ==============================================================================
* column_harness.sp
* Supplies, clock, controller and drivers around the column
* ==============================================================================
* The deck defines the d_cosim model column_rtl (column_tb.vvp and its
* stimulus file), the stop time and the control section.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The bench's own drivers are bridges, so VVDDA carries the current of the IP
* alone.
VVDDA  vdda   0 {vdd}
VVDDD  vddd   0 {vdd_logic}

* reset level through its source impedance
VVRST  vrst_source 0 0.40
RVRST  vrst_source vrst 1k

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* 200 MHz, first rising edge at 2.5 ns, through 1 kOhm onto one gate's input
VCLK   clk_source 0 PULSE(0 {vdd_logic} 2.475n 50p 50p 2.45n 5n)
RCLK   clk_source clk 1k
CCLK   clk 0 2.3f

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------
* One threshold at half of VDDD: a band between in_low and in_high passes an X,
* and Verilog takes 0 to X and X to 1 for two rising edges.
.model bridge_sense adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+ rise_delay=1p fall_delay=1p
.model bridge_logic dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ input_load=1e-15 t_rise=50p t_fall=50p
.model bridge_bench dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* SAR control and stimulus player
* ------------------------------------------------------------------------------
* Ports in the order of column_tb, inputs then outputs, buses MSB first.
ACONTROL [ rtl_clk rtl_rst_n rtl_pd rtl_start rtl_act15 rtl_act14 rtl_act13 rtl_act12
+ rtl_act11 rtl_act10 rtl_act9 rtl_act8 rtl_act7 rtl_act6 rtl_act5 rtl_act4 rtl_act3
+ rtl_act2 rtl_act1 rtl_act0 rtl_cmpout ]
+ [ rtl_actq15 rtl_actq14 rtl_actq13 rtl_actq12 rtl_actq11 rtl_actq10 rtl_actq9
+ rtl_actq8 rtl_actq7 rtl_actq6 rtl_actq5 rtl_actq4 rtl_actq3 rtl_actq2 rtl_actq1
+ rtl_actq0 rtl_eval rtl_rstl rtl_dac4 rtl_dac3 rtl_dac2 rtl_dac1 rtl_dac0 rtl_half
+ rtl_cmpclk rtl_pda_n rtl_code4 rtl_code3 rtl_code2 rtl_code1 rtl_code0 rtl_valid
+ rtl_ready rtl_drive_rst_n rtl_drive_pd rtl_drive_start rtl_drive_act15 rtl_drive_act14
+ rtl_drive_act13 rtl_drive_act12 rtl_drive_act11 rtl_drive_act10 rtl_drive_act9
+ rtl_drive_act8 rtl_drive_act7 rtl_drive_act6 rtl_drive_act5 rtl_drive_act4
+ rtl_drive_act3 rtl_drive_act2 rtl_drive_act1 rtl_drive_act0 rtl_drive_wwl15
+ rtl_drive_wwl14 rtl_drive_wwl13 rtl_drive_wwl12 rtl_drive_wwl11 rtl_drive_wwl10
+ rtl_drive_wwl9 rtl_drive_wwl8 rtl_drive_wwl7 rtl_drive_wwl6 rtl_drive_wwl5
+ rtl_drive_wwl4 rtl_drive_wwl3 rtl_drive_wwl2 rtl_drive_wwl1 rtl_drive_wwl0
+ rtl_drive_bl rtl_drive_blb ]
+ column_rtl

* ------------------------------------------------------------------------------
* Controller inputs
* ------------------------------------------------------------------------------
* The bench's own pins reach the RTL through the bridge alone, and each carries
* one kit gate's input capacitance. CMPOUT keeps its kit buffer, the load that
* the control puts on the comparator.
XSENSE_CMPOUT   sense_cmpout   cmpout   vddd 0 sg13g2_buf_1
ASENSE [ clk rst_n pd start act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5
+ act4 act3 act2 act1 act0 sense_cmpout ]
+ [ rtl_clk rtl_rst_n rtl_pd rtl_start rtl_act15 rtl_act14 rtl_act13 rtl_act12 rtl_act11
+ rtl_act10 rtl_act9 rtl_act8 rtl_act7 rtl_act6 rtl_act5 rtl_act4 rtl_act3 rtl_act2
+ rtl_act1 rtl_act0 rtl_cmpout ]
+ bridge_sense

* ------------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------------
* CLK pin to output pin of the routed sar_ctrl at the slow Liberty (flow bench,
* 1.08 V, 125 C, 5% derate), rounded towards less settling time: the register
* outputs and RSTL up, CMPCLK down, since an early CMPCLK shortens the DAC's
* half cycle. Every line then passes its bridge's edge and a kit gate of the
* same size, so the windows between the lines keep the STA's figures. The
* delays sit in XSPICE's event queue rather than in the RTL, because Icarus
* cannot take back an event it has run ahead to when ngspice rejects a step.
.model delay_register d_buffer rise_delay=1.17n fall_delay=1.17n input_load=1e-15
.model delay_reset    d_buffer rise_delay=1.10n fall_delay=1.10n input_load=1e-15
.model delay_compare  d_buffer rise_delay=0.49n fall_delay=0.49n input_load=1e-15
ADELAY_ACTQ15  rtl_actq15  late_actq15  delay_register
ADELAY_ACTQ14  rtl_actq14  late_actq14  delay_register
ADELAY_ACTQ13  rtl_actq13  late_actq13  delay_register
ADELAY_ACTQ12  rtl_actq12  late_actq12  delay_register
ADELAY_ACTQ11  rtl_actq11  late_actq11  delay_register
ADELAY_ACTQ10  rtl_actq10  late_actq10  delay_register
ADELAY_ACTQ9   rtl_actq9   late_actq9   delay_register
ADELAY_ACTQ8   rtl_actq8   late_actq8   delay_register
ADELAY_ACTQ7   rtl_actq7   late_actq7   delay_register
ADELAY_ACTQ6   rtl_actq6   late_actq6   delay_register
ADELAY_ACTQ5   rtl_actq5   late_actq5   delay_register
ADELAY_ACTQ4   rtl_actq4   late_actq4   delay_register
ADELAY_ACTQ3   rtl_actq3   late_actq3   delay_register
ADELAY_ACTQ2   rtl_actq2   late_actq2   delay_register
ADELAY_ACTQ1   rtl_actq1   late_actq1   delay_register
ADELAY_ACTQ0   rtl_actq0   late_actq0   delay_register
ADELAY_EVAL    rtl_eval    late_eval    delay_register
ADELAY_RSTL    rtl_rstl    late_rstl    delay_reset
ADELAY_DAC4    rtl_dac4    late_dac4    delay_register
ADELAY_DAC3    rtl_dac3    late_dac3    delay_register
ADELAY_DAC2    rtl_dac2    late_dac2    delay_register
ADELAY_DAC1    rtl_dac1    late_dac1    delay_register
ADELAY_DAC0    rtl_dac0    late_dac0    delay_register
ADELAY_HALF    rtl_half    late_half    delay_register
ADELAY_CMPCLK  rtl_cmpclk  late_cmpclk  delay_compare
ADELAY_PDA_N   rtl_pda_n   late_pda_n   delay_register
ADELAY_CODE4   rtl_code4   late_code4   delay_register
ADELAY_CODE3   rtl_code3   late_code3   delay_register
ADELAY_CODE2   rtl_code2   late_code2   delay_register
ADELAY_CODE1   rtl_code1   late_code1   delay_register
ADELAY_CODE0   rtl_code0   late_code0   delay_register
ADELAY_VALID   rtl_valid   late_valid   delay_register
ADELAY_READY   rtl_ready   late_ready   delay_register

ACTRL [ late_actq15 late_actq14 late_actq13 late_actq12 late_actq11 late_actq10
+ late_actq9 late_actq8 late_actq7 late_actq6 late_actq5 late_actq4 late_actq3
+ late_actq2 late_actq1 late_actq0 late_eval late_rstl late_dac4 late_dac3 late_dac2
+ late_dac1 late_dac0 late_half late_cmpclk late_pda_n late_code4 late_code3 late_code2
+ late_code1 late_code0 late_valid late_ready ]
+ [ bridge_actq15 bridge_actq14 bridge_actq13 bridge_actq12 bridge_actq11 bridge_actq10
+ bridge_actq9 bridge_actq8 bridge_actq7 bridge_actq6 bridge_actq5 bridge_actq4
+ bridge_actq3 bridge_actq2 bridge_actq1 bridge_actq0 bridge_eval bridge_rstl
+ bridge_dac4 bridge_dac3 bridge_dac2 bridge_dac1 bridge_dac0 bridge_half bridge_cmpclk
+ bridge_pda_n bridge_code4 bridge_code3 bridge_code2 bridge_code1 bridge_code0
+ bridge_valid bridge_ready ]
+ bridge_logic
XCTRL_ACTQ15  actq15  bridge_actq15  vddd 0 sg13g2_buf_1
XCTRL_ACTQ14  actq14  bridge_actq14  vddd 0 sg13g2_buf_1
XCTRL_ACTQ13  actq13  bridge_actq13  vddd 0 sg13g2_buf_1
XCTRL_ACTQ12  actq12  bridge_actq12  vddd 0 sg13g2_buf_1
XCTRL_ACTQ11  actq11  bridge_actq11  vddd 0 sg13g2_buf_1
XCTRL_ACTQ10  actq10  bridge_actq10  vddd 0 sg13g2_buf_1
XCTRL_ACTQ9   actq9   bridge_actq9   vddd 0 sg13g2_buf_1
XCTRL_ACTQ8   actq8   bridge_actq8   vddd 0 sg13g2_buf_1
XCTRL_ACTQ7   actq7   bridge_actq7   vddd 0 sg13g2_buf_1
XCTRL_ACTQ6   actq6   bridge_actq6   vddd 0 sg13g2_buf_1
XCTRL_ACTQ5   actq5   bridge_actq5   vddd 0 sg13g2_buf_1
XCTRL_ACTQ4   actq4   bridge_actq4   vddd 0 sg13g2_buf_1
XCTRL_ACTQ3   actq3   bridge_actq3   vddd 0 sg13g2_buf_1
XCTRL_ACTQ2   actq2   bridge_actq2   vddd 0 sg13g2_buf_1
XCTRL_ACTQ1   actq1   bridge_actq1   vddd 0 sg13g2_buf_1
XCTRL_ACTQ0   actq0   bridge_actq0   vddd 0 sg13g2_buf_1
XCTRL_EVAL    eval    bridge_eval    vddd 0 sg13g2_buf_1
XCTRL_RSTL    rstl    bridge_rstl    vddd 0 sg13g2_buf_1
XCTRL_DAC4    dac4    bridge_dac4    vddd 0 sg13g2_buf_1
XCTRL_DAC3    dac3    bridge_dac3    vddd 0 sg13g2_buf_1
XCTRL_DAC2    dac2    bridge_dac2    vddd 0 sg13g2_buf_1
XCTRL_DAC1    dac1    bridge_dac1    vddd 0 sg13g2_buf_1
XCTRL_DAC0    dac0    bridge_dac0    vddd 0 sg13g2_buf_1
XCTRL_HALF    half    bridge_half    vddd 0 sg13g2_buf_1
XCTRL_CMPCLK  cmpclk  bridge_cmpclk  vddd 0 sg13g2_buf_1
* PDA comes as its complement, so the operating point sees power-down
XCTRL_PDA     pda     bridge_pda_n   vddd 0 sg13g2_inv_1
XCTRL_CODE4   code4   bridge_code4   vddd 0 sg13g2_buf_1
XCTRL_CODE3   code3   bridge_code3   vddd 0 sg13g2_buf_1
XCTRL_CODE2   code2   bridge_code2   vddd 0 sg13g2_buf_1
XCTRL_CODE1   code1   bridge_code1   vddd 0 sg13g2_buf_1
XCTRL_CODE0   code0   bridge_code0   vddd 0 sg13g2_buf_1
XCTRL_VALID   valid   bridge_valid   vddd 0 sg13g2_buf_1
XCTRL_READY   ready   bridge_ready   vddd 0 sg13g2_buf_1

* next stage on the IP outputs, one kit gate's input each
CLOAD_CODE4  code4  0 2.3f
CLOAD_CODE3  code3  0 2.3f
CLOAD_CODE2  code2  0 2.3f
CLOAD_CODE1  code1  0 2.3f
CLOAD_CODE0  code0  0 2.3f
CLOAD_VALID  valid  0 2.3f
CLOAD_READY  ready  0 2.3f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* RST_N, PD, START and ACT at VDDD levels, each through 1 kOhm
ALOGIC [ rtl_drive_rst_n rtl_drive_pd rtl_drive_start rtl_drive_act15 rtl_drive_act14
+ rtl_drive_act13 rtl_drive_act12 rtl_drive_act11 rtl_drive_act10 rtl_drive_act9
+ rtl_drive_act8 rtl_drive_act7 rtl_drive_act6 rtl_drive_act5 rtl_drive_act4
+ rtl_drive_act3 rtl_drive_act2 rtl_drive_act1 rtl_drive_act0 ]
+ [ bridge_drive_rst_n bridge_drive_pd bridge_drive_start bridge_drive_act15
+ bridge_drive_act14 bridge_drive_act13 bridge_drive_act12 bridge_drive_act11
+ bridge_drive_act10 bridge_drive_act9 bridge_drive_act8 bridge_drive_act7
+ bridge_drive_act6 bridge_drive_act5 bridge_drive_act4 bridge_drive_act3
+ bridge_drive_act2 bridge_drive_act1 bridge_drive_act0 ]
+ bridge_logic
RDRIVE_RST_N  bridge_drive_rst_n  rst_n  1k
RDRIVE_PD     bridge_drive_pd     pd     1k
RDRIVE_START  bridge_drive_start  start  1k
RDRIVE_ACT15  bridge_drive_act15  act15  1k
RDRIVE_ACT14  bridge_drive_act14  act14  1k
RDRIVE_ACT13  bridge_drive_act13  act13  1k
RDRIVE_ACT12  bridge_drive_act12  act12  1k
RDRIVE_ACT11  bridge_drive_act11  act11  1k
RDRIVE_ACT10  bridge_drive_act10  act10  1k
RDRIVE_ACT9   bridge_drive_act9   act9   1k
RDRIVE_ACT8   bridge_drive_act8   act8   1k
RDRIVE_ACT7   bridge_drive_act7   act7   1k
RDRIVE_ACT6   bridge_drive_act6   act6   1k
RDRIVE_ACT5   bridge_drive_act5   act5   1k
RDRIVE_ACT4   bridge_drive_act4   act4   1k
RDRIVE_ACT3   bridge_drive_act3   act3   1k
RDRIVE_ACT2   bridge_drive_act2   act2   1k
RDRIVE_ACT1   bridge_drive_act1   act1   1k
RDRIVE_ACT0   bridge_drive_act0   act0   1k
CPIN_RST_N  rst_n  0 2.3f
CPIN_PD     pd     0 2.3f
CPIN_START  start  0 2.3f
CPIN_ACT15  act15  0 2.3f
CPIN_ACT14  act14  0 2.3f
CPIN_ACT13  act13  0 2.3f
CPIN_ACT12  act12  0 2.3f
CPIN_ACT11  act11  0 2.3f
CPIN_ACT10  act10  0 2.3f
CPIN_ACT9   act9   0 2.3f
CPIN_ACT8   act8   0 2.3f
CPIN_ACT7   act7   0 2.3f
CPIN_ACT6   act6   0 2.3f
CPIN_ACT5   act5   0 2.3f
CPIN_ACT4   act4   0 2.3f
CPIN_ACT3   act3   0 2.3f
CPIN_ACT2   act2   0 2.3f
CPIN_ACT1   act1   0 2.3f
CPIN_ACT0   act0   0 2.3f

* WWL, BL and BLB at VDDA levels, each through 1 kOhm
ABENCH [ rtl_drive_wwl15 rtl_drive_wwl14 rtl_drive_wwl13 rtl_drive_wwl12 rtl_drive_wwl11
+ rtl_drive_wwl10 rtl_drive_wwl9 rtl_drive_wwl8 rtl_drive_wwl7 rtl_drive_wwl6
+ rtl_drive_wwl5 rtl_drive_wwl4 rtl_drive_wwl3 rtl_drive_wwl2 rtl_drive_wwl1
+ rtl_drive_wwl0 rtl_drive_bl rtl_drive_blb ]
+ [ bridge_drive_wwl15 bridge_drive_wwl14 bridge_drive_wwl13 bridge_drive_wwl12
+ bridge_drive_wwl11 bridge_drive_wwl10 bridge_drive_wwl9 bridge_drive_wwl8
+ bridge_drive_wwl7 bridge_drive_wwl6 bridge_drive_wwl5 bridge_drive_wwl4
+ bridge_drive_wwl3 bridge_drive_wwl2 bridge_drive_wwl1 bridge_drive_wwl0
+ bridge_drive_bl bridge_drive_blb ]
+ bridge_bench
RDRIVE_WWL15  bridge_drive_wwl15  wwl15  1k
RDRIVE_WWL14  bridge_drive_wwl14  wwl14  1k
RDRIVE_WWL13  bridge_drive_wwl13  wwl13  1k
RDRIVE_WWL12  bridge_drive_wwl12  wwl12  1k
RDRIVE_WWL11  bridge_drive_wwl11  wwl11  1k
RDRIVE_WWL10  bridge_drive_wwl10  wwl10  1k
RDRIVE_WWL9   bridge_drive_wwl9   wwl9   1k
RDRIVE_WWL8   bridge_drive_wwl8   wwl8   1k
RDRIVE_WWL7   bridge_drive_wwl7   wwl7   1k
RDRIVE_WWL6   bridge_drive_wwl6   wwl6   1k
RDRIVE_WWL5   bridge_drive_wwl5   wwl5   1k
RDRIVE_WWL4   bridge_drive_wwl4   wwl4   1k
RDRIVE_WWL3   bridge_drive_wwl3   wwl3   1k
RDRIVE_WWL2   bridge_drive_wwl2   wwl2   1k
RDRIVE_WWL1   bridge_drive_wwl1   wwl1   1k
RDRIVE_WWL0   bridge_drive_wwl0   wwl0   1k
RDRIVE_BL     bridge_drive_bl     bl_drive  1k
RDRIVE_BLB    bridge_drive_blb    blb_drive 1k

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The array sits at the bench's own level beside the periphery, so that latch
* probes (xarray.xrow0.q) reach an extracted cim_column as well.
* BL and BLB come from the bench's bridges, so their pin current is sensed
* here and added to the IP's own.
VSENSE_BL   bl_drive  bl  0
VSENSE_BLB  blb_drive blb 0

xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 bl blb actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11
+ actl12 actl13 actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref vdda 0
+ cim_column

xperiphery vdda 0 vrst actq0 actq1 actq2 actq3 actq4 actq5 actq6 actq7 actq8 actq9 actq10
+ actq11 actq12 actq13 actq14 actq15 eval half dac0 dac1 dac2 dac3 dac4 rstl cmpclk pda
+ cmpout actl0 actl1 actl2 actl3 actl4 actl5 actl6 actl7 actl8 actl9 actl10 actl11 actl12
+ actl13 actl14 actl15 db0 db1 db2 db3 db4 dbh hmid hmidr rpc rpd sl ref abolut_periphery
