// ==============================================================================
// logic_bench.sv
// Self-checking bench of the SAR control around the column model
// ==============================================================================

`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD      = 5.0;
    localparam int  CONVERSION  = 7;
    localparam int  VALID_EDGE  = 7;
    localparam int  RANDOM_RUNS = 120;
    localparam int  SEED        = 20261;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd    = 1'b1;
    logic        start = 1'b0;
    logic [15:0] act   = '0;
    logic [15:0] wwl   = '0;
    logic        bl    = 1'b1;
    logic        blb   = 1'b1;

    logic        cmpout;
    logic [15:0] actq;
    logic        eval, rstl, half, cmpclk, pda, valid, ready;
    logic [4:0]  dac, code;

    column_system dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int   seed = SEED;
    int   failures = 0;
    int   edge_count = 0;
    bit   late = 1'b0;
    bit   monitoring = 1'b0;
    logic late_level;
    real  saved_delay;
    real  saved_fast;
    logic [15:0] weights;

    localparam real LATE_DECISION_NS = 0.6 * PERIOD;

    // The error budget leaves the plates and the DAC 1/128 count each of
    // settling at every decision.
    localparam real SETTLED_COUNTS = 1.0 / 128;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    function automatic int popcount(input logic [15:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 16; i++) count += value[i];
        return count;
    endfunction

    // ---------------------------------------------------------------------------
    // Scoreboard
    // ---------------------------------------------------------------------------
    // Every START that the controller takes is queued with its sum; VALID must
    // come at the seventh edge after the sample edge and carry the sum, or with
    // a late comparator the bits that CMPOUT held at the five capture edges.
    // Icarus has no queues of structs, so the three fields queue side by side
    int          sample_queue[$];
    int          sum_queue[$];
    logic [4:0]  captured_queue[$];
    int          taken = 0;
    int          delivered = 0;
    int          aborted = 0;
    int          late_codes = 0;
    int          last_sample = -100;

    always @(posedge clk) begin : scoreboard
        int sample_edge;
        int sum;
        logic [4:0] captured;

        edge_count++;

        // values from before this edge
        if (valid === 1'b1) begin
            if (sample_queue.size() == 0) begin
                fail("VALID with no conversion outstanding");
            end else begin
                sample_edge = sample_queue.pop_front();
                sum         = sum_queue.pop_front();
                captured    = captured_queue.pop_front();
                delivered++;
                if (edge_count - sample_edge != VALID_EDGE)
                    fail($sformatf("VALID %0d edges after its sample edge, not %0d",
                                   edge_count - sample_edge, VALID_EDGE));
                if (code !== captured)
                    fail($sformatf("CODE %0d against CMPOUT bits %0d captured", code, captured));
                if (!late && code !== sum[4:0])
                    fail($sformatf("CODE %0d for a sum of %0d", code, sum));
                if (late) begin
                    late_codes++;
                    if (code !== {5{late_level}})
                        fail($sformatf("CODE %b with a late comparator holding %b", code,
                                       late_level));
                end
            end
        end

        // capture edges S+2 to S+6 of the conversion in flight
        for (int index = 0; index < sample_queue.size(); index++) begin
            int step;
            step = edge_count - sample_queue[index];
            if (step >= 2 && step <= 6) begin
                if (cmpout !== 1'b0 && cmpout !== 1'b1)
                    fail($sformatf("CMPOUT unknown at capture edge S+%0d", step));
                captured = captured_queue[index];
                captured[6 - step] = cmpout;
                captured_queue[index] = captured;
            end
        end

        if (!rst_n || pd) begin
            aborted += sample_queue.size();
            sample_queue.delete();
            sum_queue.delete();
            captured_queue.delete();
        end else if (ready === 1'b1 && start) begin
            if (sample_queue.size() != 0)
                fail("START taken with a conversion outstanding");
            if (edge_count - last_sample < CONVERSION)
                fail($sformatf("START taken %0d edges after the last one",
                               edge_count - last_sample));
            sample_queue.push_back(edge_count);
            sum_queue.push_back(popcount(act & weights));
            captured_queue.push_back(5'bxxxxx);
            last_sample = edge_count;
            taken++;
        end
    end

    // ---------------------------------------------------------------------------
    // Monitors
    // ---------------------------------------------------------------------------
    // Unknown outputs of the control, checked on every change once reset has
    // reached them through their routed delays. Icarus's $isunknown misreads
    // concatenations, so the reduction XOR stands in. CMPOUT is unknown until
    // the first decision, as a latch that powers up is, and is checked where
    // it is captured.
    always @(actq or eval or rstl or dac or half or cmpclk or pda or code or valid or ready) begin
        #0;
        if (monitoring && (^{actq, eval, rstl, dac, half, cmpclk, pda, code, valid, ready}) === 1'bx)
            fail($sformatf("unknown output actq=%h eval=%b rstl=%b dac=%b half=%b cmpclk=%b pda=%b code=%b valid=%b ready=%b",
                           actq, eval, rstl, dac, half, cmpclk, pda, code, valid, ready));
    end

    // Settling at every decision of an open line. The control's outputs reach
    // the model after their routed delays, so a DAC that settles too slowly
    // for the half cycle before CMPCLK is caught here, well before its error
    // can move a code.
    real worst_plate_counts = 0.0;
    real worst_dac_counts   = 0.0;

    always @(dut.column.sampled) begin
        real plate_counts;
        real dac_counts;
        if (monitoring && dut.column.line_open && dut.column.line_known) begin
            plate_counts = dut.column.plate_residue / dut.column.cell_step;
            dac_counts   = dut.column.dac_residue / dut.column.cell_step;
            if (plate_counts > worst_plate_counts) worst_plate_counts = plate_counts;
            if (dac_counts > worst_dac_counts)     worst_dac_counts   = dac_counts;
            if (plate_counts > SETTLED_COUNTS)
                fail($sformatf("plates %.4f count from settled at CMPCLK", plate_counts));
            if (dac_counts > SETTLED_COUNTS)
                fail($sformatf("DAC %.4f count from settled at CMPCLK", dac_counts));
        end
    end

    // Power-down state, half a cycle after each edge
    always @(negedge clk) begin
        if (monitoring && pda === 1'b1) begin
            if (rstl !== 1'b1 || eval !== 1'b0 || half !== 1'b0 || cmpclk !== 1'b0
                    || dac !== 5'b11111 || ready !== 1'b0 || valid !== 1'b0
                    || actq !== 16'h0000)
                fail($sformatf("power-down state rstl=%b eval=%b half=%b cmpclk=%b dac=%b ready=%b valid=%b actq=%h",
                               rstl, eval, half, cmpclk, dac, ready, valid, actq));
        end
        if (monitoring && (wwl !== 16'h0000) && (eval === 1'b1))
            fail("write word line high while EVAL is high");
    end

    // ---------------------------------------------------------------------------
    // Stimulus, moved at falling edges
    // ---------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Writes every row in power-down, one word line a cycle as in an SRAM
    task automatic write_weights(input logic [15:0] pattern);
        for (int row = 0; row < 16; row++) begin
            @(negedge clk);
            bl  = pattern[row];
            blb = ~pattern[row];
            @(negedge clk);
            wwl = 16'h0001 << row;
            @(negedge clk);
            wwl = '0;
        end
        @(negedge clk);
        bl  = 1'b1;
        blb = 1'b1;
        weights = pattern;
    endtask

    task automatic power_down_and_write(input logic [15:0] pattern);
        @(negedge clk);
        pd    = 1'b1;
        start = 1'b0;
        cycles(2);
        write_weights(pattern);
        @(negedge clk);
        pd = 1'b0;
    endtask

    task automatic wait_ready;
        int waited = 0;
        @(negedge clk);
        while (ready !== 1'b1) begin
            if (++waited > 4 * CONVERSION) begin
                fail("READY never rose");
                return;
            end
            @(negedge clk);
        end
    endtask

    task automatic convert(input logic [15:0] activations);
        wait_ready();
        act   = activations;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        act   = $urandom(seed);
    endtask

    function automatic logic [15:0] rows_of(input int count, input int offset);
        logic [15:0] pattern;
        pattern = '0;
        for (int i = 0; i < count; i++) pattern[(i * 5 + offset) % 16] = 1'b1;
        return pattern;
    endfunction

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin

        // reset, asserted between edges, the weights written in power-down
        cycles(1);
        #1.3 rst_n = 1'b0;
        #(PERIOD / 2) monitoring = 1'b1;
        cycles(2);
        #0.7 rst_n = 1'b1;
        write_weights(16'hFFFF);
        cycles(1);
        pd = 1'b0;

        // every sum, one conversion at a time, the last one let finish
        // before the power-down that follows
        for (int total = 0; total <= 16; total++)
            convert(rows_of(total, total));
        wait_ready();

        // back to back with START held, a new pattern every conversion
        power_down_and_write(16'hA5C3);
        wait_ready();
        start = 1'b1;
        for (int number = 0; number < 17; number++) begin
            act = $urandom(seed);
            cycles(CONVERSION);
        end
        start = 1'b0;

        // PD seen at every edge from S to S+6, new weights each time; at S it
        // wins over START, later it aborts the conversion
        for (int step = 0; step < CONVERSION; step++) begin
            wait_ready();
            act   = $urandom(seed);
            start = 1'b1;
            if (step == 0)
                pd = 1'b1;
            @(negedge clk);
            start = 1'b0;
            if (step > 0) begin
                cycles(step - 1);
                pd = 1'b1;
            end
            cycles(2);
            write_weights(16'($urandom(seed)) | 16'h0101);
            @(negedge clk);
            pd = 1'b0;
        end

        // START at every step of a conversion is ignored until READY
        for (int step = 1; step < CONVERSION; step++) begin
            convert($urandom(seed));
            cycles(step - 1);
            act   = $urandom(seed);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
        end

        // RST_N in the middle of a conversion, released between edges
        convert(16'hFFFF);
        cycles(3);
        #0.9 rst_n = 1'b0;
        cycles(2);
        #1.1 rst_n = 1'b1;
        power_down_and_write(16'h0FF0);

        // random conversions
        for (int number = 0; number < RANDOM_RUNS; number++) begin
            if (number % 40 == 39)
                power_down_and_write(16'($urandom(seed)));
            convert($urandom(seed));
        end

        // A decision later than the capture edge never lands, because CMPCLK
        // falls at that edge and resets the StrongARM, so the latch keeps the
        // last decision and every bit of the code repeats it.
        cycles(CONVERSION);
        late        = 1'b1;
        late_level  = cmpout;
        saved_delay = dut.column.decision_delay;
        saved_fast  = dut.column.fast_delay;
        dut.column.decision_delay = LATE_DECISION_NS;
        dut.column.fast_delay     = LATE_DECISION_NS;
        for (int total = 15; total <= 16; total++)
            convert(rows_of(total, 3));
        cycles(CONVERSION);
        late = 1'b0;
        dut.column.decision_delay = saved_delay;
        dut.column.fast_delay     = saved_fast;
        convert(rows_of(9, 1));

        cycles(3 * CONVERSION);
        if (sample_queue.size() != 0)
            fail($sformatf("%0d conversions never raised VALID", sample_queue.size()));
        if (late_codes != 2)
            fail($sformatf("%0d codes with a late comparator instead of 2", late_codes));
        if (taken < 17 + 16 + 6 + 6 + 1 + RANDOM_RUNS + 3 || delivered + aborted != taken)
            fail($sformatf("%0d conversions taken, %0d delivered, %0d aborted", taken, delivered,
                           aborted));
        $display("logic_bench: %0d conversions taken, %0d delivered, %0d aborted, %0d late",
                 taken, delivered, aborted, late_codes);
        $display("logic_bench: at CMPCLK the plates were at most %.2e count and the DAC %.2e count from settled",
                 worst_plate_counts, worst_dac_counts);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
