// ==============================================================================
// sar_ctrl_reset_tb.sv
// Unknown outputs of the SAR control after reset
// ==============================================================================

`timescale 1ns/1ps

module sar_ctrl_reset_tb;

    localparam real PERIOD       = 5.0;
    localparam int  HELD_CYCLES  = 3;
    localparam int  CHECK_CYCLES = 40;
    localparam int  STEPS        = 20;
    localparam int  WIDTH        = 33;
    localparam int  SAMPLES      = (HELD_CYCLES + CHECK_CYCLES) * STEPS;

    // Both controllers start with every register unknown. One is released from
    // reset with PD high and wakes later, the other with PD low and START high.
    localparam int RUNS = 2;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    logic        rst_n  [RUNS];
    logic        pd     [RUNS];
    logic        start  [RUNS];
    logic [15:0] act    [RUNS];
    logic        cmpout [RUNS];
    logic [WIDTH-1:0] outputs [RUNS];

    for (genvar run = 0; run < RUNS; run++) begin : control
        logic [15:0] actq;
        logic        eval, rstl, half, cmpclk, pda, valid, ready;
        logic [4:0]  dac, code;

        sar_ctrl dut (
            .clk    (clk),
            .rst_n  (rst_n[run]),
            .pd     (pd[run]),
            .start  (start[run]),
            .act    (act[run]),
            .cmpout (cmpout[run]),
            .actq, .eval, .rstl, .dac, .half, .cmpclk, .pda, .code, .valid, .ready
        );

        assign outputs[run] = {actq, eval, rstl, dac, half, cmpclk, pda, code, valid, ready};

        // Comparator stand-in: decisions from a fixed sequence, 1 ns after CMPCLK
        logic [7:0] pattern = 8'hb4 ^ 8'(run);
        always @(posedge cmpclk) begin
            pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
            cmpout[run] <= #1.0 pattern[0];
        end
    end

    // ---------------------------------------------------------------------------
    // Checking
    // ---------------------------------------------------------------------------
    logic [WIDTH-1:0] seen_unknown [RUNS];
    bit               seen_valid   [RUNS];
    int               samples      [RUNS];

    // Every output bit is sampled STEPS times a cycle
    task automatic watch(input int run);
        logic [WIDTH-1:0] now;
        repeat (SAMPLES) begin
            #(PERIOD / STEPS);
            now = outputs[run];
            for (int i = 0; i < WIDTH; i++)
                if (now[i] !== 1'b0 && now[i] !== 1'b1) seen_unknown[run][i] = 1'b1;
            if (now[1] === 1'b1) seen_valid[run] = 1'b1;
            samples[run]++;
        end
    endtask

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------
    // RST_N falls at 1.3 ns, before the first rising edge, so that every
    // register is still unknown when it is asserted: an edge taken out of reset
    // would clear most of them through the else branch. It rises 1.2 ns after
    // a rising edge. Sampling starts 0.1 ns after the fall and covers the
    // HELD_CYCLES edges in reset and CHECK_CYCLES edges after it.
    task automatic exercise(input int run, input logic pd_at_release);
        rst_n[run]  = 1'b1;
        pd[run]     = pd_at_release;
        start[run]  = ~pd_at_release;
        act[run]    = 16'h5a3c;
        cmpout[run] = 1'b0;
        seen_unknown[run] = '0;
        seen_valid[run]   = 1'b0;
        samples[run]      = 0;

        #1.3 rst_n[run] = 1'b0;
        #0.1;
        fork
            watch(run);
            begin
                repeat (HELD_CYCLES) @(posedge clk);
                #1.2 rst_n[run] = 1'b1;
                if (pd_at_release) begin
                    repeat (4) @(negedge clk);
                    pd[run]    = 1'b0;
                    start[run] = 1'b1;
                end
            end
        join
    endtask

    initial begin
        int unknowns;

        fork
            exercise(0, 1'b1);
            exercise(1, 1'b0);
        join

        unknowns = 0;
        for (int run = 0; run < RUNS; run++) begin
            if (samples[run] != SAMPLES)
                $fatal(1, "sar_ctrl_reset_tb: run %0d took %0d samples of %0d", run,
                       samples[run], SAMPLES);
            for (int i = 0; i < WIDTH; i++) unknowns += seen_unknown[run][i];
        end

        // A run that never converted checked nothing past the wake-up.
        for (int run = 0; run < RUNS; run++)
            if (unknowns == 0 && !seen_valid[run])
                $fatal(1, "sar_ctrl_reset_tb: run %0d saw no conversion", run);

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
