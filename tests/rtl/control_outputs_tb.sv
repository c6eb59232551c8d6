// ==============================================================================
// control_outputs_tb.sv
// Test of the routed output delays
// ==============================================================================

`timescale 1ns/1ps

module control_outputs_tb;

    logic [15:0] actq_in = '0;
    logic        eval_in = 1'b0, rstl_in = 1'b1, half_in = 1'b0, cmpclk_in = 1'b0;
    logic        pda_in = 1'b1, valid_in = 1'b0, ready_in = 1'b0;
    logic [4:0]  dac_in = '1, code_in = '0;
    logic [15:0] actq;
    logic        eval, rstl, half, cmpclk, pda, valid, ready;
    logic [4:0]  dac, code;

    control_outputs dut (.*);

    int failures = 0;

    task automatic expect_edge(input string what, input realtime seen, input realtime wanted);
        if (seen < wanted - 0.0005 || seen > wanted + 0.0005) begin
            failures++;
            $display("FAIL: %s at %.3f ns, expected %.3f ns", what, seen, wanted);
        end
    endtask

    realtime rstl_fell, rstl_rose, dac_fell, cmpclk_rose;

    always @(negedge rstl)   rstl_fell   = $realtime;
    always @(posedge rstl)   if ($realtime > 0) rstl_rose = $realtime;
    always @(dac)            if (dac === 5'b01111) dac_fell = $realtime;
    always @(posedge cmpclk) cmpclk_rose = $realtime;

    initial begin
        rstl_fell = 0; rstl_rose = 0; dac_fell = 0; cmpclk_rose = 0;

        // RSTL high for 0.5 ns between back-to-back conversions
        #10 rstl_in = 1'b0;
        #5  rstl_in = 1'b1;
        #0.5 rstl_in = 1'b0;
        #1 dac_in = 5'b01111;
        #1 cmpclk_in = 1'b1;
        #5;

        expect_edge("RSTL falling", rstl_fell, 15.5 + 1.10);
        expect_edge("RSTL rising for 0.5 ns", rstl_rose, 15.0 + 1.10);
        expect_edge("DAC4 falling", dac_fell, 16.5 + 1.17);
        expect_edge("CMPCLK rising", cmpclk_rose, 17.5 + 0.49);
        $display("control_outputs_tb: %0d failures", failures);
        $finish;
    end

endmodule
