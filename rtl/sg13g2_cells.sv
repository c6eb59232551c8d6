// ==============================================================================
// sg13g2_cells.sv
// Simulation models of the kit cells in sar_ctrl
// ==============================================================================

`timescale 1ns/1ps

// Zero-delay logic of the kit cells that sar_ctrl instantiates, for Icarus
// only. The flow reads the kit's Liberty for them instead.

module sg13g2_a21o_1 (
    input  logic A1,
    input  logic A2,
    input  logic B1,
    output logic X
);
    assign X = (A1 & A2) | B1;
endmodule

module sg13g2_nor2b_1 (
    input  logic A,
    input  logic B_N,
    output logic Y
);
    assign Y = ~(A | ~B_N);
endmodule
