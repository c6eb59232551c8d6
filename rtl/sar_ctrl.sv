// ==============================================================================
// sar_ctrl.sv
// SAR conversion control of the abolut column
// ==============================================================================

`timescale 1ns/1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [15:0] act,
    input  logic        cmpout,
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

    // step counts rising edges since the sample edge, 0 when idle
    logic [2:0] step;
    logic       sampling;
    logic       hold_reset_open;
    logic       cmp_en;
    logic [4:0] trial;

    wire take = ready & start;

    // ---------------------------------------------------------------------------
    // Reset release
    // ---------------------------------------------------------------------------
    // RST_N is asserted asynchronously but released through two flops, so every
    // other register leaves reset on the same rising edge. An unsynchronised
    // release inside the recovery window could drop PDA while READY missed the
    // edge, a state that no START leaves.
    logic [1:0] reset_sync;
    wire        rst_sync_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_comb begin
        case (step)
            3'd2:    trial = 5'b10000;
            3'd3:    trial = 5'b01000;
            3'd4:    trial = 5'b00100;
            3'd5:    trial = 5'b00010;
            default: trial = 5'b00000;
        endcase
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pda      <= 1'b1;
            ready    <= 1'b0;
            step     <= 3'd0;
            sampling <= 1'b0;
            cmp_en   <= 1'b0;
            actq     <= 16'h0000;
            eval     <= 1'b0;
            half     <= 1'b0;
            dac      <= 5'b11111;
            code     <= 5'd0;
            valid    <= 1'b0;
        end else if (pd || pda) begin
            // power-down, also aborts a conversion in progress
            pda      <= pd;
            ready    <= ~pd;
            step     <= 3'd0;
            sampling <= 1'b0;
            cmp_en   <= 1'b0;
            actq     <= 16'h0000;
            eval     <= 1'b0;
            half     <= 1'b0;
            dac      <= 5'b11111;
            code     <= 5'd0;
            valid    <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (step)
                3'd0: begin
                    if (take) begin
                        actq     <= act;
                        sampling <= 1'b1;
                        ready    <= 1'b0;
                        step     <= 3'd1;
                    end
                end

                3'd1: begin
                    eval   <= 1'b1;
                    half   <= 1'b1;
                    cmp_en <= 1'b1;
                    dac[4] <= 1'b0;
                    step   <= 3'd2;
                end

                3'd2, 3'd3, 3'd4, 3'd5: begin
                    // keep or return the bit under trial, then try the next one
                    dac  <= (dac | (trial & {5{~cmpout}})) & ~(trial >> 1);
                    step <= step + 3'd1;
                end

                default: begin
                    code     <= {~dac[4:1], cmpout};
                    valid    <= 1'b1;
                    eval     <= 1'b0;
                    half     <= 1'b0;
                    cmp_en   <= 1'b0;
                    dac      <= 5'b11111;
                    sampling <= 1'b0;
                    ready    <= 1'b1;
                    step     <= 3'd0;
                end
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Reset switch release
    // ---------------------------------------------------------------------------
    // The switches close half a cycle after the plates return, so a falling-edge
    // register stretches the open interval past S+6.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            hold_reset_open <= 1'b0;
        else
            hold_reset_open <= sampling;
    end

    // sampling and hold_reset_open never move on the same edge, so no glitch
    assign rstl = pda | ~(sampling | hold_reset_open);

    // cmp_en only moves while clk is high
    assign cmpclk = cmp_en & ~clk;

endmodule
