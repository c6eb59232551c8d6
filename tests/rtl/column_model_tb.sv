// ==============================================================================
// column_model_tb.sv
// Port-level test of the column model
// ==============================================================================

`timescale 1ns/1ps

module column_model_tb;

    logic [15:0] actq;
    logic        eval, rstl, half, cmpclk, pda, bl, blb;
    logic [4:0]  dac;
    logic [15:0] wwl;
    logic        cmpout;

    int failures = 0;
    int checks   = 0;

    column_model dut (.*);

    // ---------------------------------------------------------------------------
    // Checking
    // ---------------------------------------------------------------------------
    task automatic expect_bit(input string what, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %0t: %s is %b, expected %b", $realtime, what, seen, wanted);
        end
    endtask

    task automatic expect_volts(input string what, input real seen, input real wanted);
        checks++;
        if (seen < wanted - 1e-9 || seen > wanted + 1e-9) begin
            failures++;
            $display("FAIL %0t: %s is %.9f V, expected %.9f V", $realtime, what, seen, wanted);
        end
    endtask

    // Parameters of tests/cases/model_params.txt and the settling time
    // constants that test_model_rtl.py adds to them
    localparam real VRST     = 0.400;
    localparam real PEDESTAL = -0.003;
    localparam real REF_PED  = -0.002;
    localparam real COUPLING = 0.01;
    localparam real CELL     = 0.020;
    localparam real HALF     = 0.010;
    localparam real DAC4     = 0.320;
    localparam real OFFSET   = 0.0005;
    localparam real DECISION = 0.8;
    localparam real PLATE_TAU = 0.1;
    localparam real DAC4_TAU  = 0.2;

    task automatic write_row(input int row, input logic line, input logic line_bar);
        bl  = line;
        blb = line_bar;
        #1 wwl = 16'h0001 << row;
        #1 wwl = 16'h0000;
        #1 bl  = 1'b1;
        blb = 1'b1;
    endtask

    // A decision of the line as it stands, read just after CMPCLK has been
    // high for high_ns
    task automatic clock(input real high_ns);
        #1 cmpclk = 1'b1;
        #(high_ns) cmpclk = 1'b0;
        #1;
    endtask

    initial begin
        actq   = 16'h0000;
        eval   = 1'b0;
        rstl   = 1'b1;
        half   = 1'b0;
        cmpclk = 1'b0;
        pda    = 1'b1;
        dac    = 5'b11111;
        wwl    = 16'h0000;
        bl     = 1'b1;
        blb    = 1'b1;

        // weights start unknown and are written in power-down
        #1;
        expect_bit("weight 3 before a write", dut.weight[3], 1'bx);
        write_row(3, 1'b1, 1'b0);
        write_row(5, 1'b0, 1'b1);
        expect_bit("weight 3 written in power-down", dut.weight[3], 1'b1);
        expect_bit("weight 5 written in power-down", dut.weight[5], 1'b0);
        dut.update_lines();
        expect_volts("SL in power-down", dut.v_sl, VRST);

        // both bit lines high write nothing
        bl = 1'b1;
        blb = 1'b1;
        #1 wwl = 16'h0008;
        #1 wwl = 16'h0000;
        expect_bit("weight 3 after a word line with both bit lines high", dut.weight[3], 1'b1);

        // power-down holds SL even with the switch released and plates moving
        rstl = 1'b0;
        actq = 16'h0008;
        eval = 1'b1;
        #1 dut.update_lines();
        expect_volts("SL in power-down with RSTL low", dut.v_sl, VRST);
        eval = 1'b0;
        rstl = 1'b1;
        #1 pda = 1'b0;

        // MAC of row 3 (one) and row 5 (zero) with the 16-unit trial, each
        // plate settling with its own time constant
        actq = 16'h0028;
        #1 rstl = 1'b0;
        #1 dut.update_lines();
        expect_volts("SL after the reset opens", dut.v_sl, VRST + PEDESTAL);
        expect_volts("REF after the reset opens", dut.v_ref, VRST + REF_PED);
        eval = 1'b1;
        half = 1'b1;
        dac  = 5'b01111;
        #(DAC4_TAU) dut.update_lines();
        expect_volts("SL one DAC time constant into the trial", dut.v_sl,
                     VRST + PEDESTAL + (CELL + HALF) * (1.0 - $exp(-DAC4_TAU / PLATE_TAU))
                     - DAC4 * (1.0 - $exp(-1.0)));
        #(5.0 - DAC4_TAU) dut.update_lines();
        expect_volts("SL at 1 + 1/2 - 16 counts", dut.v_sl, VRST + PEDESTAL + CELL + HALF - DAC4);
        expect_volts("REF through the coupling", dut.v_ref, VRST + REF_PED + COUPLING * (CELL + HALF - DAC4));
        clock(2.0);
        expect_bit("decision below REF", cmpout, 1'b0);
        expect_volts("DAC still to settle at a late decision", dut.dac_residue, 0.0);

        // the 16-unit trial returned leaves SL 1.5 counts above its release,
        // but two time constants after the DAC moved 16 e^-2 counts are still
        // to come, and the comparator sees SL below REF
        dac = 5'b11111;
        #(2.0 * DAC4_TAU) cmpclk = 1'b1;
        #2 cmpclk = 1'b0;
        #1 expect_bit("decision on a DAC not yet settled", cmpout, 1'b0);
        expect_volts("DAC still to settle at an early decision", dut.dac_residue, DAC4 * $exp(-2.0));
        expect_volts("plates still to settle at an early decision", dut.plate_residue, 0.0);
        clock(2.0);
        expect_bit("decision above REF", cmpout, 1'b1);

        // the offset: SL - REF of 0.3 mV lies under the 0.5 mV threshold
        eval = 1'b0;
        half = 1'b0;
        rstl = 1'b1;
        #1 rstl = 1'b0;
        force dut.v_sl = VRST + REF_PED + 0.0003;
        clock(2.0);
        expect_bit("decision under the offset", cmpout, 1'b0);
        force dut.v_sl = VRST + REF_PED + 0.0010;
        clock(2.0);
        expect_bit("decision over the offset", cmpout, 1'b1);

        // late decision: 0.1 mV past the threshold takes the 1 mV time plus
        // tau * ln(10), longer than a 0.85 ns high phase, so the latch holds
        force dut.v_sl = VRST + REF_PED + OFFSET - 0.0001;
        clock(0.85);
        expect_bit("late decision keeps the latch", cmpout, 1'b1);
        clock(2.0);
        expect_bit("the same input decided in time", cmpout, 1'b0);

        // the latch holds through the reset phase
        #3 expect_bit("latch through reset", cmpout, 1'b0);
        release dut.v_sl;

        // an active row with an unknown weight makes the decision unknown
        rstl = 1'b1;
        #1 rstl = 1'b0;
        actq = 16'h0001;
        eval = 1'b1;
        clock(2.0);
        expect_bit("decision on an unknown weight", cmpout, 1'bx);

        // an inactive unknown row does not
        actq = 16'h0008;
        clock(2.0);
        expect_bit("decision with the unknown row inactive", cmpout, 1'b1);

        $display("column_model_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "column_model_tb: %0d failures", failures);
        $finish;
    end

endmodule
