// ==============================================================================
// column_system.sv
// SAR control and column model wired as in the IP, for the model's benches
// ==============================================================================
// The benches around the model (model_tb, workload_tb, logic_bench) drive the
// IP's pins and watch the control's outputs to the column, so those nets are
// brought out as outputs as well.

`timescale 1ns/1ps

module column_system (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [15:0] act,
    input  logic [15:0] wwl,
    input  logic        bl,
    input  logic        blb,
    output logic [4:0]  code,
    output logic        valid,
    output logic        ready,
    // control to column, and the comparator's decision back
    output logic [15:0] actq,
    output logic        eval,
    output logic        rstl,
    output logic [4:0]  dac,
    output logic        half,
    output logic        cmpclk,
    output logic        pda,
    output logic        cmpout
);

    sar_ctrl control (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .start  (start),
        .act    (act),
        .cmpout (cmpout),
        .actq   (actq),
        .eval   (eval),
        .rstl   (rstl),
        .dac    (dac),
        .half   (half),
        .cmpclk (cmpclk),
        .pda    (pda),
        .code   (code),
        .valid  (valid),
        .ready  (ready)
    );

    column_model column (
        .actq   (actq),
        .eval   (eval),
        .rstl   (rstl),
        .dac    (dac),
        .half   (half),
        .cmpclk (cmpclk),
        .pda    (pda),
        .wwl    (wwl),
        .bl     (bl),
        .blb    (blb),
        .cmpout (cmpout)
    );

endmodule
