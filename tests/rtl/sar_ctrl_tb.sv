// ==============================================================================
// sar_ctrl_tb.sv
// Edge-by-edge test of the SAR control
// ==============================================================================

`timescale 1ns/1ps

module sar_ctrl_tb;

    localparam real PERIOD = 5.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        start;
    logic [15:0] act;
    logic        cmpout;
    logic [15:0] actq;
    logic        eval, rstl, half, cmpclk, pda, valid, ready;
    logic [4:0]  dac, code;

    int failures = 0;
    int checks   = 0;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Behavioral comparator
    // ---------------------------------------------------------------------------
    // Every weight is one, so the sum is the number of activations sampled. SL
    // sits at sum + 1/2 counts less the DAC units switched low, and the decision
    // lands 1 ns after CMPCLK rises.
    function automatic int popcount(input logic [15:0] value);
        int count = 0;
        for (int i = 0; i < 16; i++) count += value[i];
        return count;
    endfunction

    function automatic int dac_units(input logic [4:0] plates);
        int units = 0;
        for (int i = 0; i < 5; i++) if (!plates[i]) units += 1 << i;
        return units;
    endfunction

    initial cmpout = 1'b0;
    always @(posedge cmpclk) cmpout <= #1.0 (popcount(actq) >= dac_units(dac));

    // ---------------------------------------------------------------------------
    // Checking
    // ---------------------------------------------------------------------------
    task automatic expect_bits(input string what, input logic [31:0] seen, input logic [31:0] wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %0t: %s is %b, expected %b", $realtime, what, seen, wanted);
        end
    endtask

    task automatic expect_known(input string what);
        logic [32:0] outputs;
        outputs = {actq, eval, rstl, dac, half, cmpclk, pda, code, valid, ready};
        checks++;
        if ((^outputs) === 1'bx) begin
            failures++;
            $display("FAIL %0t: unknown output %s (%b)", $realtime, what, outputs);
        end
    endtask

    task automatic expect_power_down(input string what);
        expect_known(what);
        expect_bits({what, " pda"},    pda,    1'b1);
        expect_bits({what, " rstl"},   rstl,   1'b1);
        expect_bits({what, " eval"},   eval,   1'b0);
        expect_bits({what, " half"},   half,   1'b0);
        expect_bits({what, " cmpclk"}, cmpclk, 1'b0);
        expect_bits({what, " dac"},    dac,    5'b11111);
        expect_bits({what, " actq"},   actq,   16'h0000);
        expect_bits({what, " code"},   code,   5'd0);
        expect_bits({what, " valid"},  valid,  1'b0);
        expect_bits({what, " ready"},  ready,  1'b0);
    endtask

    // Inputs move at the falling edge, outputs are checked 0.1 ns after an edge.
    task automatic after_rise;
        @(posedge clk);
        #0.1;
    endtask

    task automatic after_fall;
        @(negedge clk);
        #0.1;
    endtask

    // A pattern of value ones, placed differently for every sum
    function automatic logic [15:0] spread(input int value, input int offset);
        logic [15:0] pattern = '0;
        for (int i = 0; i < value; i++) pattern[(i * 7 + offset) % 16] = 1'b1;
        return pattern;
    endfunction

    // ---------------------------------------------------------------------------
    // One conversion, entered with CLK low and READY high
    // ---------------------------------------------------------------------------
    // start_after holds START for the next conversion from S+6.5, busy_start
    // pulses START with other activations in the middle of the conversion.
    task automatic convert(input logic [15:0] pattern, input bit start_after, input bit busy_start);
        logic [4:0] wanted;
        logic [4:0] plates;
        int sum = popcount(pattern);

        wanted = sum[4:0];
        act    = pattern;
        start  = 1'b1;

        // S
        after_rise;
        expect_known("S");
        expect_bits("S actq",  actq,  pattern);
        expect_bits("S rstl",  rstl,  1'b0);
        expect_bits("S ready", ready, 1'b0);
        expect_bits("S eval",  eval,  1'b0);
        expect_bits("S dac",   dac,   5'b11111);
        expect_bits("S valid", valid, 1'b0);
        after_fall;
        expect_bits("S+0.5 cmpclk", cmpclk, 1'b0);
        expect_bits("S+0.5 rstl",   rstl,   1'b0);
        start = 1'b0;
        act   = ~pattern;

        // S+1, trial of 16
        after_rise;
        expect_bits("S+1 eval",   eval,   1'b1);
        expect_bits("S+1 half",   half,   1'b1);
        expect_bits("S+1 dac",    dac,    5'b01111);
        expect_bits("S+1 cmpclk", cmpclk, 1'b0);
        expect_bits("S+1 actq",   actq,   pattern);
        after_fall;
        expect_bits("S+1.5 cmpclk", cmpclk, 1'b1);
        if (busy_start) start = 1'b1;

        // S+2 to S+5
        plates = 5'b01111;
        for (int step = 2; step <= 5; step++) begin
            int bit_index = 6 - step;
            plates[bit_index]     = ~wanted[bit_index];
            plates[bit_index - 1] = 1'b0;
            after_rise;
            expect_known($sformatf("S+%0d", step));
            expect_bits($sformatf("S+%0d dac", step),    dac,    plates);
            expect_bits($sformatf("S+%0d cmpclk", step), cmpclk, 1'b0);
            expect_bits($sformatf("S+%0d eval", step),   eval,   1'b1);
            expect_bits($sformatf("S+%0d ready", step),  ready,  1'b0);
            expect_bits($sformatf("S+%0d valid", step),  valid,  1'b0);
            expect_bits($sformatf("S+%0d rstl", step),   rstl,   1'b0);
            expect_bits($sformatf("S+%0d actq", step),   actq,   pattern);
            after_fall;
            expect_bits($sformatf("S+%0d.5 cmpclk", step), cmpclk, 1'b1);
            if (!busy_start || step == 5) start = 1'b0;
        end

        // S+6
        after_rise;
        expect_known("S+6");
        expect_bits("S+6 code",   code,   wanted);
        expect_bits("S+6 valid",  valid,  1'b1);
        expect_bits("S+6 eval",   eval,   1'b0);
        expect_bits("S+6 half",   half,   1'b0);
        expect_bits("S+6 dac",    dac,    5'b11111);
        expect_bits("S+6 ready",  ready,  1'b1);
        expect_bits("S+6 rstl",   rstl,   1'b0);
        expect_bits("S+6 cmpclk", cmpclk, 1'b0);
        after_fall;
        expect_bits("S+6.5 rstl",   rstl,   1'b1);
        expect_bits("S+6.5 cmpclk", cmpclk, 1'b0);
        expect_bits("S+6.5 valid",  valid,  1'b1);
        if (!start_after) begin
            start = 1'b0;
            after_rise;
            expect_bits("S+7 valid", valid, 1'b0);
            expect_bits("S+7 code",  code,  wanted);
            expect_bits("S+7 ready", ready, 1'b1);
            expect_bits("S+7 rstl",  rstl,  1'b1);
            after_fall;
        end
    endtask

    // Idle cycles with START low, nothing may move
    task automatic idle(input int cycles);
        start = 1'b0;
        repeat (cycles) begin
            after_rise;
            expect_known("idle");
            expect_bits("idle valid", valid, 1'b0);
            expect_bits("idle eval",  eval,  1'b0);
            expect_bits("idle rstl",  rstl,  1'b1);
            expect_bits("idle dac",   dac,   5'b11111);
            expect_bits("idle ready", ready, !pda);
            after_fall;
        end
    endtask

    // ---------------------------------------------------------------------------
    // Reset released inside the recovery window
    // ---------------------------------------------------------------------------
    // PDA low with READY low and the sequence idle is a state that no START
    // leaves, so it is checked at every edge until the conversion ends.
    real release_offset[3] = '{-0.001, 0.0, 0.001};

    task automatic release_at_edge(input real offset, input logic [15:0] pattern);
        int edges = 0;
        bit seen_valid = 0;
        logic [4:0] wanted;
        int sum = popcount(pattern);

        wanted = sum[4:0];
        rst_n  = 1'b0;
        pd     = 1'b0;
        start  = 1'b1;
        act    = pattern;
        after_fall;
        expect_power_down("held in reset");
        @(posedge clk);
        #(PERIOD - 0.0001 + offset);
        rst_n = 1'b1;
        while (edges < 14 && !seen_valid) begin
            after_rise;
            edges++;
            expect_known("release");
            checks++;
            if (!pda && !ready && dut.step == 3'd0 && !valid) begin
                failures++;
                $display("FAIL %0t: release at %0.3f ns left PDA and READY low while idle",
                         $realtime, offset);
            end
            if (valid) begin
                seen_valid = 1;
                expect_bits("release code", code, wanted);
            end
            after_fall;
            start = ready;
        end
        checks++;
        if (!seen_valid) begin
            failures++;
            $display("FAIL %0t: release at %0.3f ns gave no conversion", $realtime, offset);
        end
        start = 1'b0;
        idle(2);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        int order[17];

        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        pd    = 1'b1;
        start = 1'b0;
        act   = 16'h0000;

        // Reset
        #0.5;
        expect_power_down("reset");
        after_fall;
        after_fall;
        expect_power_down("reset, clocked");
        rst_n = 1'b1;
        repeat (3) begin
            after_rise;
            expect_power_down("power-down after reset");
            after_fall;
        end

        // Wake with START already high: PDA falls first, the next edge samples
        pd    = 1'b0;
        start = 1'b1;
        act   = spread(9, 3);
        after_rise;
        expect_bits("wake pda",   pda,   1'b0);
        expect_bits("wake ready", ready, 1'b1);
        expect_bits("wake actq",  actq,  16'h0000);
        expect_bits("wake rstl",  rstl,  1'b1);
        after_fall;
        convert(spread(9, 3), 1'b0, 1'b0);

        // Back to back, 16 first and then 0
        order[0] = 16;
        for (int i = 1; i < 17; i++) order[i] = i - 1;
        foreach (order[i]) convert(spread(order[i], i), i < 16, 1'b0);
        idle(2);

        // START while busy is ignored and does not start a second conversion
        convert(spread(5, 2), 1'b0, 1'b1);
        idle(8);

        // PD in the middle of a conversion aborts it at the next edge
        act   = spread(12, 5);
        start = 1'b1;
        after_rise;
        after_fall;
        start = 1'b0;
        repeat (2) begin
            after_rise;
            after_fall;
        end
        expect_bits("before abort cmpclk", cmpclk, 1'b1);
        pd = 1'b1;
        after_rise;
        expect_power_down("abort");
        after_fall;
        expect_power_down("abort, falling edge");
        idle(3);
        pd = 1'b0;
        after_rise;
        expect_bits("release ready", ready, 1'b1);
        after_fall;
        convert(spread(12, 5), 1'b0, 1'b0);

        // Asynchronous reset in the middle of a conversion
        act   = spread(3, 1);
        start = 1'b1;
        after_rise;
        after_fall;
        start = 1'b0;
        after_rise;
        #1.0;
        rst_n = 1'b0;
        #0.1;
        expect_power_down("asynchronous reset");
        after_fall;
        rst_n = 1'b1;
        repeat (2) begin
            after_rise;
            expect_power_down("reset release, synchroniser");
            after_fall;
        end
        after_rise;
        expect_bits("after reset pda", pda, 1'b0);
        expect_bits("after reset ready", ready, 1'b1);
        after_fall;
        convert(spread(3, 1), 1'b0, 1'b0);

        // Release at a rising edge, with PD low and START high: just before,
        // on and just after the edge, every register must leave reset on one
        // edge, so PDA and READY change together and the START is taken.
        foreach (release_offset[k]) release_at_edge(release_offset[k], spread(7, k));

        if (failures == 0)
            $display("PASS sar_ctrl: %0d checks", checks);
        else
            $fatal(1, "FAIL sar_ctrl: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
