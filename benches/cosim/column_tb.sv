// ==============================================================================
// column_tb.sv
// SAR control and stimulus player for whole-column benches
// ==============================================================================

`timescale 1ns/1ps

// ngspice's d_cosim maps the input ports, in the order declared, onto its
// input vector and the output ports onto its output vector, each bus with its
// most significant bit first. Keep every input ahead of every output.
module column_tb (
    // pins seen by the controller
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [15:0] act,
    input  logic        cmpout,

    // controller
    output logic [15:0] actq,
    output logic        eval,
    output logic        rstl,
    output logic [4:0]  dac,
    output logic        half,
    output logic        cmpclk,
    output logic        pda_n,
    output logic [4:0]  code,
    output logic        valid,
    output logic        ready,

    // stimulus
    output logic        drive_rst_n,
    output logic        drive_pd,
    output logic        drive_start,
    output logic [15:0] drive_act,
    output logic [15:0] drive_wwl,
    output logic        drive_bl,
    output logic        drive_blb
);

    // PDA leaves as its complement and is inverted by a kit cell in the harness.
    // d_cosim holds every output at 0 through the operating point, so the
    // analog part then starts in power-down, the controller's reset state.
    logic pda;
    assign pda_n = ~pda;

    sar_ctrl control (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .start  (start),
        .act    (act),
        .cmpout (cmpout),
        .actq   (actq),
        .eval   (eval),
        .rstl   (rstl),
        .dac    (dac),
        .half   (half),
        .cmpclk (cmpclk),
        .pda    (pda),
        .code   (code),
        .valid  (valid),
        .ready  (ready)
    );

    // ---------------------------------------------------------------------------
    // Stimulus player
    // ---------------------------------------------------------------------------
    // Line k of the file is in force at the k-th rising edge of CLK (counted
    // from 0); the first line applies from time 0, each further one from a
    // falling edge. The last line holds once the file ends.
    integer file;
    integer line_number;
    integer cycle;
    bit     at_end;
    bit     clock_seen;

    task automatic apply_next_line;
        string       text;
        int          fields;
        logic        next_rst_n, next_pd, next_start, next_bl, next_blb;
        logic [15:0] next_act, next_wwl;

        while (!at_end) begin
            if ($fgets(text, file) == 0) begin
                at_end = 1'b1;
                break;
            end
            line_number++;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;

            fields = $sscanf(text, "%b %b %b %h %h %b %b", next_rst_n, next_pd, next_start,
                             next_act, next_wwl, next_bl, next_blb);
            if (fields != 7 || $isunknown(next_rst_n) || $isunknown(next_pd)
                    || $isunknown(next_start) || $isunknown(next_bl) || $isunknown(next_blb)
                    || $isunknown(next_act) || $isunknown(next_wwl))
                $fatal(1, "column_tb: stimulus line %0d is garbled: %s", line_number, text);

            drive_rst_n = next_rst_n;
            drive_pd    = next_pd;
            drive_start = next_start;
            drive_act   = next_act;
            drive_wwl   = next_wwl;
            drive_bl    = next_bl;
            drive_blb   = next_blb;
            cycle++;
            return;
        end
    endtask

    initial begin
        string path;

        line_number = 0;
        cycle       = 0;
        at_end      = 1'b0;
        clock_seen  = 1'b0;

        // The path comes as +stimulus:PATH because ngspice takes an equals sign
        // in a .model string for a parameter.
        if (!$value$plusargs("stimulus:%s", path))
            $fatal(1, "column_tb: no +stimulus:PATH argument");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_tb: cannot open stimulus %s", path);

        apply_next_line();
        if (cycle == 0)
            $fatal(1, "column_tb: stimulus %s has no line", path);
        $display("column_tb: stimulus %s", path);
    end

    // The first value of CLK arrives as an X to 0 step, which is no cycle.
    always @(posedge clk) clock_seen <= 1'b1;

    always @(negedge clk)
        if (clock_seen) apply_next_line();

endmodule
