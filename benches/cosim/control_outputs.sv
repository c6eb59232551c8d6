// ==============================================================================
// control_outputs.sv
// Routed output delays of the SAR control
// ==============================================================================

`timescale 1ns/1ps

module control_outputs (
    input  logic [15:0] actq_in,
    input  logic        eval_in,
    input  logic        rstl_in,
    input  logic [4:0]  dac_in,
    input  logic        half_in,
    input  logic        cmpclk_in,
    input  logic        pda_in,
    input  logic [4:0]  code_in,
    input  logic        valid_in,
    input  logic        ready_in,
    output logic [15:0] actq,
    output logic        eval,
    output logic        rstl,
    output logic [4:0]  dac,
    output logic        half,
    output logic        cmpclk,
    output logic        pda,
    output logic [4:0]  code,
    output logic        valid,
    output logic        ready
);

    // CLK pin to output pin of the routed sar_ctrl at the slow Liberty (flow
    // bench, timing at 1.08 V and 125 C with the 5% derate). Each is rounded
    // towards less settling time: the register outputs and RSTL up, CMPCLK
    // down, since an early CMPCLK shortens the DAC's half cycle.
    localparam realtime REGISTER = 1.17;   // CLK rising, worst PDA 1.161, DAC[4] 1.139
    localparam realtime RESET    = 1.10;   // CLK falling, RSTL 1.070
    localparam realtime COMPARE  = 0.49;   // CLK falling, CMPCLK 0.492

    // Transport delays, as the XSPICE buffers of the transistor benches give:
    // RSTL is high for only 0.5 ns between back-to-back conversions, which an
    // inertial delay of 1.10 ns would swallow, while the routed path passes it.
    always @(actq_in)   actq   <= #(REGISTER) actq_in;
    always @(eval_in)   eval   <= #(REGISTER) eval_in;
    always @(dac_in)    dac    <= #(REGISTER) dac_in;
    always @(half_in)   half   <= #(REGISTER) half_in;
    always @(pda_in)    pda    <= #(REGISTER) pda_in;
    always @(code_in)   code   <= #(REGISTER) code_in;
    always @(valid_in)  valid  <= #(REGISTER) valid_in;
    always @(ready_in)  ready  <= #(REGISTER) ready_in;
    always @(rstl_in)   rstl   <= #(RESET)    rstl_in;
    always @(cmpclk_in) cmpclk <= #(COMPARE)  cmpclk_in;

endmodule
