// ==============================================================================
// column_system.sv
// SAR control and column model wired as in the IP, for the model's benches
// ==============================================================================
// The benches around the model (model_tb, workload_tb, logic_bench) drive the
// IP's pins and watch the control's outputs to the column, so those nets are
// brought out as outputs as well. Every output of the control reaches the
// column and the pins through the routed delays of control_outputs.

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

    logic [15:0] actq_early;
    logic        eval_early, rstl_early, half_early, cmpclk_early, pda_early;
    logic        valid_early, ready_early;
    logic [4:0]  dac_early, code_early;

    sar_ctrl control (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .start  (start),
        .act    (act),
        .cmpout (cmpout),
        .actq   (actq_early),
        .eval   (eval_early),
        .rstl   (rstl_early),
        .dac    (dac_early),
        .half   (half_early),
        .cmpclk (cmpclk_early),
        .pda    (pda_early),
        .code   (code_early),
        .valid  (valid_early),
        .ready  (ready_early)
    );

    control_outputs routed (
        .actq_in   (actq_early),
        .eval_in   (eval_early),
        .rstl_in   (rstl_early),
        .dac_in    (dac_early),
        .half_in   (half_early),
        .cmpclk_in (cmpclk_early),
        .pda_in    (pda_early),
        .code_in   (code_early),
        .valid_in  (valid_early),
        .ready_in  (ready_early),
        .actq      (actq),
        .eval      (eval),
        .rstl      (rstl),
        .dac       (dac),
        .half      (half),
        .cmpclk    (cmpclk),
        .pda       (pda),
        .code      (code),
        .valid     (valid),
        .ready     (ready)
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
