* ==============================================================================
* column_harness.sp
* Supplies, clock, controller and drivers around the column
* ==============================================================================
* The deck defines the d_cosim model column_rtl (column_tb.vvp and its
* stimulus file), the stop time and the control section.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The WWL, BL and BLB drivers sit on a bench supply of their own, so that
* VVDDA carries the current of the IP alone.
VVDDA  vdda   0 {vdd}
VVDDD  vddd   0 {vdd_logic}
VBENCH vbench 0 {vdd}

* reset level through its source impedance
VVRST  vrst_source 0 0.40
RVRST  vrst_source vrst 1k

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* 200 MHz, first rising edge at 2.5 ns
VCLK   clk_source 0 PULSE(0 {vdd_logic} 2.475n 50p 50p 2.45n 5n)
XCLK   clk clk_source vddd 0 sg13g2_buf_1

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
* Every pin reaches the RTL through a kit buffer, the load the logic puts on it.
XSENSE_CLK      sense_clk      clk      vddd 0 sg13g2_buf_1
XSENSE_RST_N    sense_rst_n    rst_n    vddd 0 sg13g2_buf_1
XSENSE_PD       sense_pd       pd       vddd 0 sg13g2_buf_1
XSENSE_START    sense_start    start    vddd 0 sg13g2_buf_1
XSENSE_ACT15    sense_act15    act15    vddd 0 sg13g2_buf_1
XSENSE_ACT14    sense_act14    act14    vddd 0 sg13g2_buf_1
XSENSE_ACT13    sense_act13    act13    vddd 0 sg13g2_buf_1
XSENSE_ACT12    sense_act12    act12    vddd 0 sg13g2_buf_1
XSENSE_ACT11    sense_act11    act11    vddd 0 sg13g2_buf_1
XSENSE_ACT10    sense_act10    act10    vddd 0 sg13g2_buf_1
XSENSE_ACT9     sense_act9     act9     vddd 0 sg13g2_buf_1
XSENSE_ACT8     sense_act8     act8     vddd 0 sg13g2_buf_1
XSENSE_ACT7     sense_act7     act7     vddd 0 sg13g2_buf_1
XSENSE_ACT6     sense_act6     act6     vddd 0 sg13g2_buf_1
XSENSE_ACT5     sense_act5     act5     vddd 0 sg13g2_buf_1
XSENSE_ACT4     sense_act4     act4     vddd 0 sg13g2_buf_1
XSENSE_ACT3     sense_act3     act3     vddd 0 sg13g2_buf_1
XSENSE_ACT2     sense_act2     act2     vddd 0 sg13g2_buf_1
XSENSE_ACT1     sense_act1     act1     vddd 0 sg13g2_buf_1
XSENSE_ACT0     sense_act0     act0     vddd 0 sg13g2_buf_1
XSENSE_CMPOUT   sense_cmpout   cmpout   vddd 0 sg13g2_buf_1
ASENSE [ sense_clk sense_rst_n sense_pd sense_start sense_act15 sense_act14 sense_act13
+ sense_act12 sense_act11 sense_act10 sense_act9 sense_act8 sense_act7 sense_act6
+ sense_act5 sense_act4 sense_act3 sense_act2 sense_act1 sense_act0 sense_cmpout ]
+ [ rtl_clk rtl_rst_n rtl_pd rtl_start rtl_act15 rtl_act14 rtl_act13 rtl_act12 rtl_act11
+ rtl_act10 rtl_act9 rtl_act8 rtl_act7 rtl_act6 rtl_act5 rtl_act4 rtl_act3 rtl_act2
+ rtl_act1 rtl_act0 rtl_cmpout ]
+ bridge_sense

* ------------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------------
ACTRL [ rtl_actq15 rtl_actq14 rtl_actq13 rtl_actq12 rtl_actq11 rtl_actq10 rtl_actq9
+ rtl_actq8 rtl_actq7 rtl_actq6 rtl_actq5 rtl_actq4 rtl_actq3 rtl_actq2 rtl_actq1
+ rtl_actq0 rtl_eval rtl_rstl rtl_dac4 rtl_dac3 rtl_dac2 rtl_dac1 rtl_dac0 rtl_half
+ rtl_cmpclk rtl_pda_n rtl_code4 rtl_code3 rtl_code2 rtl_code1 rtl_code0 rtl_valid
+ rtl_ready ]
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

* next stage on the IP outputs
XLOAD_CODE4   load_code4   code4   vddd 0 sg13g2_buf_1
XLOAD_CODE3   load_code3   code3   vddd 0 sg13g2_buf_1
XLOAD_CODE2   load_code2   code2   vddd 0 sg13g2_buf_1
XLOAD_CODE1   load_code1   code1   vddd 0 sg13g2_buf_1
XLOAD_CODE0   load_code0   code0   vddd 0 sg13g2_buf_1
XLOAD_VALID   load_valid   valid   vddd 0 sg13g2_buf_1
XLOAD_READY   load_ready   ready   vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* RST_N, PD, START and ACT at VDDD levels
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
XDRIVE_RST_N  rst_n  bridge_drive_rst_n  vddd 0 sg13g2_buf_1
XDRIVE_PD     pd     bridge_drive_pd     vddd 0 sg13g2_buf_1
XDRIVE_START  start  bridge_drive_start  vddd 0 sg13g2_buf_1
XDRIVE_ACT15  act15  bridge_drive_act15  vddd 0 sg13g2_buf_1
XDRIVE_ACT14  act14  bridge_drive_act14  vddd 0 sg13g2_buf_1
XDRIVE_ACT13  act13  bridge_drive_act13  vddd 0 sg13g2_buf_1
XDRIVE_ACT12  act12  bridge_drive_act12  vddd 0 sg13g2_buf_1
XDRIVE_ACT11  act11  bridge_drive_act11  vddd 0 sg13g2_buf_1
XDRIVE_ACT10  act10  bridge_drive_act10  vddd 0 sg13g2_buf_1
XDRIVE_ACT9   act9   bridge_drive_act9   vddd 0 sg13g2_buf_1
XDRIVE_ACT8   act8   bridge_drive_act8   vddd 0 sg13g2_buf_1
XDRIVE_ACT7   act7   bridge_drive_act7   vddd 0 sg13g2_buf_1
XDRIVE_ACT6   act6   bridge_drive_act6   vddd 0 sg13g2_buf_1
XDRIVE_ACT5   act5   bridge_drive_act5   vddd 0 sg13g2_buf_1
XDRIVE_ACT4   act4   bridge_drive_act4   vddd 0 sg13g2_buf_1
XDRIVE_ACT3   act3   bridge_drive_act3   vddd 0 sg13g2_buf_1
XDRIVE_ACT2   act2   bridge_drive_act2   vddd 0 sg13g2_buf_1
XDRIVE_ACT1   act1   bridge_drive_act1   vddd 0 sg13g2_buf_1
XDRIVE_ACT0   act0   bridge_drive_act0   vddd 0 sg13g2_buf_1

* WWL, BL and BLB at VDDA levels from the bench supply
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
XDRIVE_WWL15  wwl15  bridge_drive_wwl15  vbench 0 sg13g2_buf_1
XDRIVE_WWL14  wwl14  bridge_drive_wwl14  vbench 0 sg13g2_buf_1
XDRIVE_WWL13  wwl13  bridge_drive_wwl13  vbench 0 sg13g2_buf_1
XDRIVE_WWL12  wwl12  bridge_drive_wwl12  vbench 0 sg13g2_buf_1
XDRIVE_WWL11  wwl11  bridge_drive_wwl11  vbench 0 sg13g2_buf_1
XDRIVE_WWL10  wwl10  bridge_drive_wwl10  vbench 0 sg13g2_buf_1
XDRIVE_WWL9   wwl9   bridge_drive_wwl9   vbench 0 sg13g2_buf_1
XDRIVE_WWL8   wwl8   bridge_drive_wwl8   vbench 0 sg13g2_buf_1
XDRIVE_WWL7   wwl7   bridge_drive_wwl7   vbench 0 sg13g2_buf_1
XDRIVE_WWL6   wwl6   bridge_drive_wwl6   vbench 0 sg13g2_buf_1
XDRIVE_WWL5   wwl5   bridge_drive_wwl5   vbench 0 sg13g2_buf_1
XDRIVE_WWL4   wwl4   bridge_drive_wwl4   vbench 0 sg13g2_buf_1
XDRIVE_WWL3   wwl3   bridge_drive_wwl3   vbench 0 sg13g2_buf_1
XDRIVE_WWL2   wwl2   bridge_drive_wwl2   vbench 0 sg13g2_buf_1
XDRIVE_WWL1   wwl1   bridge_drive_wwl1   vbench 0 sg13g2_buf_1
XDRIVE_WWL0   wwl0   bridge_drive_wwl0   vbench 0 sg13g2_buf_1
XDRIVE_BL     bl_drive  bridge_drive_bl   vbench 0 sg13g2_buf_1
XDRIVE_BLB    blb_drive bridge_drive_blb  vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The array sits at the bench's own level beside the periphery, so that latch
* probes (xarray.xrow0.q) reach an extracted cim_column as well.
* BL and BLB come from the bench supply, so their pin current is sensed here
* and added to the IP's own.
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
