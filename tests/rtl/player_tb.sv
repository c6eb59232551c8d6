// ==============================================================================
// player_tb.sv
// Test of the stimulus player in column_tb
// ==============================================================================

`timescale 1ns/1ps

module player_tb;

    logic        clk = 1'b0;
    logic        cmpout = 1'b0;
    logic [15:0] actq;
    logic        eval, rstl, half, cmpclk, pda_n, valid, ready;
    logic [4:0]  dac, code;
    logic        drive_rst_n, drive_pd, drive_start, drive_bl, drive_blb;
    logic [15:0] drive_act, drive_wwl;

    int failures = 0;

    // The bench feeds the driven pins straight back, as the harness does.
    column_tb bench (
        .clk, .rst_n(drive_rst_n), .pd(drive_pd), .start(drive_start), .act(drive_act),
        .cmpout, .actq, .eval, .rstl, .dac, .half, .cmpclk, .pda_n, .code, .valid, .ready,
        .drive_rst_n, .drive_pd, .drive_start, .drive_act, .drive_wwl, .drive_bl, .drive_blb
    );

    // rst_n pd start act wwl bl blb, one entry a rising edge; the file ends after the fourth
    logic [37:0] wanted [6] = '{
        {1'b0, 1'b1, 1'b0, 16'h0000, 16'h0000, 1'b1, 1'b1},
        {1'b1, 1'b1, 1'b0, 16'h00ff, 16'h8001, 1'b0, 1'b1},
        {1'b1, 1'b0, 1'b1, 16'habcd, 16'h0000, 1'b1, 1'b0},
        {1'b1, 1'b0, 1'b0, 16'h1234, 16'h4321, 1'b1, 1'b1},
        {1'b1, 1'b0, 1'b0, 16'h1234, 16'h4321, 1'b1, 1'b1},
        {1'b1, 1'b0, 1'b0, 16'h1234, 16'h4321, 1'b1, 1'b1}
    };

    initial begin
        logic [37:0] seen;

        // CLK starts low, as the bridge delivers it, with its first rise at 2.5 ns
        #2.5;
        for (int edge_index = 0; edge_index < 6; edge_index++) begin
            clk = 1'b1;
            #0.1;
            seen = {drive_rst_n, drive_pd, drive_start, drive_act, drive_wwl, drive_bl, drive_blb};
            if (seen !== wanted[edge_index]) begin
                failures++;
                $display("FAIL edge %0d: driven %h, expected %h", edge_index, seen,
                         wanted[edge_index]);
            end
            #2.4 clk = 1'b0;
            #2.5;
        end

        if (failures == 0)
            $display("PASS column_tb player");
        else
            $fatal(1, "FAIL column_tb player: %0d edges wrong", failures);
        $finish;
    end

endmodule
