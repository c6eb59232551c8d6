// ==============================================================================
// model_tb.sv
// Column model under the SAR control, sums 0 to 16
// ==============================================================================

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD = 5.0;
    localparam int  ROWS   = 16;

    // V(SL) is read 2.45 ns after EVAL, where the transistor deck reads it,
    // 50 ps before its CMPCLK would rise at S+1.5. The routed delays move
    // EVAL later than CMPCLK, so the reading follows EVAL; the model's
    // decisions do not move SL.
    localparam real READ_AFTER_EVAL = PERIOD / 2 - 0.05;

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

    // ---------------------------------------------------------------------------
    // Activation patterns, one hexadecimal line for each conversion
    // ---------------------------------------------------------------------------
    logic [15:0] patterns [$];

    task automatic read_patterns(input string path);
        integer      file;
        integer      line_number;
        string       text;
        logic [15:0] pattern;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open activations %s", path);
        line_number = 0;
        while ($fgets(text, file) != 0) begin
            line_number++;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;
            if ($sscanf(text, "%h", pattern) != 1 || $isunknown(pattern))
                $fatal(1, "model_tb: activations line %0d is garbled: %s", line_number, text);
            patterns.push_back(pattern);
        end
        $fclose(file);
        if (patterns.size() == 0)
            $fatal(1, "model_tb: activations %s hold no pattern", path);
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    task automatic write_ones;
        bl  = 1'b1;
        blb = 1'b0;
        for (int i = 0; i < ROWS; i++) begin
            @(negedge clk) wwl = 16'h0001 << i;
        end
        @(negedge clk) wwl = 16'h0000;
        @(negedge clk) blb = 1'b1;
    endtask

    task automatic convert(input logic [15:0] pattern);
        int sum;

        sum = $countones(pattern);
        @(negedge clk);
        act   = pattern;
        start = 1'b1;
        @(posedge clk);
        @(negedge clk) start = 1'b0;

        @(posedge eval);
        #(READ_AFTER_EVAL);
        dut.column.update_lines();
        $display("model_tb: sum %0d v_sl %.9f v_ref %.9f", sum, dut.column.v_sl, dut.column.v_ref);

        @(posedge valid);
        #0.1;
        $display("model_tb: sum %0d code %0d", sum, code);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("activations=%s", path))
            $fatal(1, "model_tb: no +activations=FILE argument");
        read_patterns(path);

        rst_n = 1'b0;
        pd    = 1'b0;
        start = 1'b0;
        act   = 16'h0000;
        wwl   = 16'h0000;
        bl    = 1'b1;
        blb   = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        write_ones();
        wait (ready === 1'b1);

        foreach (patterns[n])
            convert(patterns[n]);

        repeat (2) @(negedge clk);
        $display("model_tb: done, %0d conversions", patterns.size());
        $finish;
    end

endmodule
