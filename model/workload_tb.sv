// ==============================================================================
// workload_tb.sv
// Random MAC workload over mismatch draws of the model
// ==============================================================================

`timescale 1ns/1ps

module workload_tb;

    localparam real PERIOD = 5.0;
    localparam int  ROWS   = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        start;
    logic [15:0] act;
    logic        cmpout;
    logic [15:0] actq;
    logic        eval, rstl, half, cmpclk, pda, valid, ready;
    logic [4:0]  dac, code;
    logic [15:0] wwl;
    logic        bl, blb;

    column_system dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer      stimulus_seed;
    logic [15:0] weights;
    logic [15:0] sampled [$];
    int          conversions_done;
    int          errors;
    int          draw_errors;

    // ---------------------------------------------------------------------------
    // Weights, written in power-down
    // ---------------------------------------------------------------------------
    task automatic write_weights(input logic [15:0] pattern);
        pd = 1'b1;
        repeat (2) @(negedge clk);
        for (int i = 0; i < ROWS; i++) begin
            @(negedge clk) begin
                bl  = pattern[i];
                blb = ~pattern[i];
            end
            @(negedge clk) wwl = 16'h0001 << i;
            @(negedge clk) wwl = 16'h0000;
        end
        @(negedge clk) begin
            bl  = 1'b1;
            blb = 1'b1;
            pd  = 1'b0;
        end
        wait (ready === 1'b1);
    endtask

    // ---------------------------------------------------------------------------
    // Checking
    // ---------------------------------------------------------------------------
    // The activations are kept at each sample edge and checked at VALID, in
    // order.
    always @(posedge clk)
        if (ready === 1'b1 && start === 1'b1 && pd === 1'b0 && pda === 1'b0)
            sampled.push_back(act);

    always @(posedge valid) begin
        logic [15:0] pattern;
        int          wanted;
        #0.1;
        if (sampled.size() == 0)
            $fatal(1, "workload_tb: VALID with no conversion started");
        // Icarus 13 miscounts $countones of an expression such as a & b, so
        // the product is formed first.
        pattern = sampled.pop_front() & weights;
        wanted  = $countones(pattern);
        if (code !== wanted[4:0]) begin
            errors++;
            draw_errors++;
        end
        conversions_done++;
    end

    // ---------------------------------------------------------------------------
    // Draws
    // ---------------------------------------------------------------------------
    initial begin
        int conversions;
        int draws;
        int per_draw;
        int seed;

        if (!$value$plusargs("conversions=%d", conversions))
            $fatal(1, "workload_tb: no +conversions=N argument");
        if (!$value$plusargs("draws=%d", draws))
            $fatal(1, "workload_tb: no +draws=N argument");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "workload_tb: no +seed=N argument");
        if (draws < 1 || conversions < draws || conversions % draws != 0)
            $fatal(1, "workload_tb: %0d conversions do not split into %0d draws", conversions, draws);
        per_draw      = conversions / draws;
        stimulus_seed = seed + 7919;

        rst_n = 1'b0;
        pd    = 1'b1;
        start = 1'b0;
        act   = 16'h0000;
        wwl   = 16'h0000;
        bl    = 1'b1;
        blb   = 1'b1;
        conversions_done = 0;
        errors           = 0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int d = 0; d < draws; d++) begin
            int target;

            if (d > 0)
                dut.column.draw_mismatch();
            weights = $random(stimulus_seed);
            write_weights(weights);
            draw_errors = 0;
            target = conversions_done + per_draw;

            // Back to back: READY is high at the falling edge before each
            // sample edge, where new activations are set up.
            for (int n = 0; n < per_draw; n++) begin
                @(negedge clk);
                while (ready !== 1'b1) @(negedge clk);
                act   = $random(stimulus_seed);
                start = 1'b1;
                @(negedge clk) start = 1'b0;
            end
            wait (conversions_done == target);
            $display("workload_tb: draw %0d conversions %0d errors %0d", d, per_draw, draw_errors);
        end

        $display("workload_tb: done, conversions %0d errors %0d", conversions_done, errors);
        $finish;
    end

endmodule
