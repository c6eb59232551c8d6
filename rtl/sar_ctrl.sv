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

    // dac_low holds the DAC plates that are pulled low, so that every register
    // clears to 0 and CMPOUT enters each decision without an inverter
    logic [4:0] dac_low;
    logic [4:0] dac_low_next;
    logic       code_lsb_next;

    wire take = ready & start;
    wire run  = ~(pd | pda);

    assign dac = ~dac_low;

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
            dac_low  <= 5'b00000;
            code     <= 5'd0;
            valid    <= 1'b0;
        end else begin
            dac_low[4:1] <= dac_low_next[4:1];
            code[0]      <= code_lsb_next;

            if (!run) begin
                // power-down, also aborts a conversion in progress
                pda        <= pd;
                ready      <= ~pd;
                step       <= 3'd0;
                sampling   <= 1'b0;
                cmp_en     <= 1'b0;
                actq       <= 16'h0000;
                eval       <= 1'b0;
                half       <= 1'b0;
                dac_low[0] <= 1'b0;
                code[4:1]  <= 4'd0;
                valid      <= 1'b0;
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
                        step   <= 3'd2;
                    end

                    3'd2, 3'd3, 3'd4: begin
                        step <= step + 3'd1;
                    end

                    3'd5: begin
                        dac_low[0] <= 1'b1;
                        step       <= 3'd6;
                    end

                    default: begin
                        code[4:1]  <= dac_low[4:1];
                        valid      <= 1'b1;
                        eval       <= 1'b0;
                        half       <= 1'b0;
                        cmp_en     <= 1'b0;
                        dac_low[0] <= 1'b0;
                        sampling   <= 1'b0;
                        ready      <= 1'b1;
                        step       <= 3'd0;
                    end
                endcase
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Decisions
    // ---------------------------------------------------------------------------
    // Bit t is under trial at step 6 - t and is set low one step earlier, bit 4
    // at step 1. Bit 0 of the code is taken at step 6. Outside its decision a
    // bit takes its plain next value.
    logic [4:1] under_trial;
    logic [4:1] trial_kept;
    logic [4:1] plain_low;

    always_comb begin
        for (int t = 1; t <= 4; t++) begin
            under_trial[t] = run && step == 6 - t;
            trial_kept[t]  = under_trial[t] && dac_low[t];
            if (!run || step >= 3'd6)
                plain_low[t] = 1'b0;
            else if (step == 5 - t)
                plain_low[t] = 1'b1;
            else
                plain_low[t] = dac_low[t];
        end
    end

    wire code_taken = run & (step >= 3'd6);
    wire code_kept  = run & ~code_taken & code[0];

    // CMPOUT reaches each of these registers through exactly one kit cell, on
    // A1, the faster of its AND inputs. The cells are instantiated, so that the
    // synthesis cannot fold CMPOUT into deeper logic. Every register here
    // clears to 0 and takes CMPOUT uninverted, so the cell is an AND-OR: an
    // inverting gate would need a set flop, which the kit has only with scan.
    for (genvar t = 1; t <= 4; t++) begin : trial
        (* keep *)
        sg13g2_a21o_1 decide (
            .A1 (cmpout),
            .A2 (trial_kept[t]),
            .B1 (plain_low[t] & ~under_trial[t]),
            .X  (dac_low_next[t])
        );
    end

    (* keep *)
    sg13g2_a21o_1 code_decide (
        .A1 (cmpout),
        .A2 (code_taken),
        .B1 (code_kept),
        .X  (code_lsb_next)
    );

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

    // ---------------------------------------------------------------------------
    // Comparator clock
    // ---------------------------------------------------------------------------
    // One kit gate of CLK, high while CLK is low and cmp_en is set. cmp_en only
    // moves while CLK is high, and the timing constraints check it at this gate.
    (* keep *)
    sg13g2_nor2b_1 cmpclk_gate (
        .A   (clk),
        .B_N (cmp_en),
        .Y   (cmpclk)
    );

endmodule
