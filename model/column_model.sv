// ==============================================================================
// column_model.sv
// Real-number model of the abolut column
// ==============================================================================

`timescale 1ns/1ps

module column_model (
    input  logic [15:0] actq,
    input  logic        eval,
    input  logic        rstl,
    input  logic [4:0]  dac,
    input  logic        half,
    input  logic        cmpclk,
    input  logic        pda,
    input  logic [15:0] wwl,
    input  logic        bl,
    input  logic        blb,
    output logic        cmpout
);

    localparam int ROWS = 16;
    localparam int BITS = 5;

    // line voltages, readable from the bench
    real v_sl;
    real v_ref;

    // ---------------------------------------------------------------------------
    // Parameters from block runs
    // ---------------------------------------------------------------------------
    real vrst;               // reset level, V
    real pedestal;           // SL after the reset opens, less VRST, V
    real ref_pedestal;       // REF likewise, V
    real ref_coupling;       // share of an SL step that reaches REF
    real cell_step;          // SL step of one cell plate, V
    real half_step;          // SL step of the half unit, V
    real dac_step [BITS];    // SL step of each DAC group, V
    real offset;             // SL - REF at which the comparator turns over, V
    real decision_delay;     // CMPCLK rise to CMPOUT at 1 mV, ns
    real fast_delay;         // the same at 25 mV and above, ns
    real regeneration;       // regeneration time constant, ns

    // ---------------------------------------------------------------------------
    // Mismatch and noise, off unless asked for
    // ---------------------------------------------------------------------------
    integer seed;
    real    cap_sigma;       // relative sigma of one unit capacitor
    real    offset_sigma;    // comparator offset sigma, V
    real    noise_rms;       // comparator noise at each decision, V
    real    ktc_rms;         // reset kT/C of SL - REF at each sample, V

    real cell_error [ROWS];
    real half_error;
    real dac_error  [BITS];
    real offset_draw;
    real ktc_draw;

    logic [ROWS-1:0] weight;

    // ---------------------------------------------------------------------------
    // Parameter file
    // ---------------------------------------------------------------------------
    localparam int KEYS = 15;

    function automatic string key_name(input int index);
        case (index)
            0:       return "vrst_v";
            1:       return "pedestal_mv";
            2:       return "ref_pedestal_mv";
            3:       return "ref_coupling";
            4:       return "cell_mv";
            5:       return "half_mv";
            6:       return "dac0_mv";
            7:       return "dac1_mv";
            8:       return "dac2_mv";
            9:       return "dac3_mv";
            10:      return "dac4_mv";
            11:      return "offset_mv";
            12:      return "decision_ns";
            13:      return "fast_decision_ns";
            default: return "regeneration_ns";
        endcase
    endfunction

    function automatic int key_index(input string key);
        for (int k = 0; k < KEYS; k++)
            if (key == key_name(k)) return k;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        integer file;
        integer line_number;
        string  text;
        string  key;
        string  equals;
        real    value;
        real    values [KEYS];
        bit     seen [KEYS];
        int     index;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open parameter file %s", path);

        for (int k = 0; k < KEYS; k++) seen[k] = 1'b0;
        line_number = 0;
        while ($fgets(text, file) != 0) begin
            line_number++;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;
            if ($sscanf(text, "%s %s %f", key, equals, value) != 3 || equals != "=")
                $fatal(1, "column_model: %s line %0d is garbled: %s", path, line_number, text);
            index = key_index(key);
            if (index < 0)
                $fatal(1, "column_model: %s line %0d has an unknown key %s", path, line_number, key);
            values[index] = value;
            seen[index]   = 1'b1;
        end
        $fclose(file);

        for (int k = 0; k < KEYS; k++)
            if (!seen[k])
                $fatal(1, "column_model: %s has no key %s", path, key_name(k));

        vrst           = values[0];
        pedestal       = 1e-3 * values[1];
        ref_pedestal   = 1e-3 * values[2];
        ref_coupling   = values[3];
        cell_step      = 1e-3 * values[4];
        half_step      = 1e-3 * values[5];
        for (int k = 0; k < BITS; k++)
            dac_step[k] = 1e-3 * values[6 + k];
        offset         = 1e-3 * values[11];
        decision_delay = values[12];
        fast_delay     = values[13];
        regeneration   = values[14];

        if (fast_delay <= 0.0 || decision_delay < fast_delay || regeneration < 0.0)
            $fatal(1, "column_model: %s holds no usable decision times", path);
    endtask

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // One chip: a draw of every unit capacitor and of the comparator offset.
    // Called again by a workload bench for each new draw.
    task automatic draw_mismatch();
        real units;
        for (int i = 0; i < ROWS; i++)
            cell_error[i] = cap_sigma * gaussian();
        // two units in series
        half_error = cap_sigma * (gaussian() + gaussian()) / 2.0;
        for (int k = 0; k < BITS; k++) begin
            units = 0.0;
            for (int u = 0; u < (1 << k); u++)
                units += gaussian();
            dac_error[k] = cap_sigma * units / (1 << k);
        end
        offset_draw = offset_sigma * gaussian();
    endtask

    initial begin
        string path;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "column_model: no +model_params=FILE argument");
        read_parameters(path);

        if (!$value$plusargs("seed=%d", seed))         seed         = 1;
        if (!$value$plusargs("cap_sigma=%f", cap_sigma)) cap_sigma    = 0.0;
        if (!$value$plusargs("offset_v=%f", offset_sigma)) offset_sigma = 0.0;
        if (!$value$plusargs("noise_v=%f", noise_rms))  noise_rms    = 0.0;
        if (!$value$plusargs("ktc_v=%f", ktc_rms))      ktc_rms      = 0.0;

        draw_mismatch();
        ktc_draw = 0.0;
        v_sl     = vrst;
        v_ref    = vrst;
    end

    // ---------------------------------------------------------------------------
    // Weights
    // ---------------------------------------------------------------------------
    // Written as in an SRAM while a word line is high. Both bit lines high
    // write nothing; both low, or any unknown, leave the weight unknown.
    initial weight = 'x;

    always @(wwl or bl or blb) begin
        for (int i = 0; i < ROWS; i++) begin
            if (wwl[i] === 1'b0)
                continue;
            if (wwl[i] === 1'b1 && bl === 1'b1 && blb === 1'b0)
                weight[i] = 1'b1;
            else if (wwl[i] === 1'b1 && bl === 1'b0 && blb === 1'b1)
                weight[i] = 1'b0;
            else if (!(bl === 1'b1 && blb === 1'b1))
                weight[i] = 1'bx;
        end
    end

    // ---------------------------------------------------------------------------
    // Sum line
    // ---------------------------------------------------------------------------
    // Every plate moves SL by its own step. Released at t0 with the plates in
    // state p(t0), the lines stand at
    //
    //   V(SL)  = VRST + Vped + sum over plates of step * (p(t) - p(t0))
    //   V(REF) = VRST + Vped,ref + coupling * (V(SL) - VRST - Vped)
    //
    // which for N active ones, the half unit and the DAC's trial bits is
    // VRST + Vped + (N + 1/2 - trial units) counts.
    logic [ROWS-1:0] plates;
    logic            line_known;
    logic            line_open;
    real             plates_open;
    real             v_open;

    assign plates = actq & {ROWS{eval & ~pda}} & weight;

    function automatic real plate_voltage();
        real total = 0.0;
        for (int i = 0; i < ROWS; i++)
            if (plates[i] === 1'b1) total += cell_step * (1.0 + cell_error[i]);
        if (half === 1'b1) total += half_step * (1.0 + half_error);
        for (int k = 0; k < BITS; k++)
            if (dac[k] === 1'b1) total += dac_step[k] * (1.0 + dac_error[k]);
        return total;
    endfunction

    initial begin
        line_open   = 1'b0;
        line_known  = 1'b1;
        plates_open = 0.0;
        v_open      = 0.0;
    end

    // In power-down and while RSTL is high the switches hold both lines at
    // VRST. The line is unknown while RSTL, PDA or a moving plate is.
    always @(plates or half or dac or rstl or pda) begin
        if (pda === 1'b1 || rstl === 1'b1) begin
            line_open  = 1'b0;
            line_known = 1'b1;
            v_sl       = vrst;
            v_ref      = vrst;
        end else if (rstl === 1'b0 && pda === 1'b0) begin
            if (!line_open) begin
                line_open   = 1'b1;
                plates_open = plate_voltage();
                ktc_draw    = ktc_rms * gaussian();
                v_open      = vrst + pedestal + ktc_draw;
            end
            line_known = (^{plates, half, dac}) !== 1'bx;
            v_sl  = v_open + plate_voltage() - plates_open;
            v_ref = vrst + ref_pedestal + ref_coupling * (v_sl - v_open);
        end else begin
            line_known = 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Comparator
    // ---------------------------------------------------------------------------
    // The StrongARM takes SL - REF at the rising edge of CMPCLK. Regeneration
    // makes a small input slow,
    //
    //   t(v) = t(1 mV) + tau * ln(1 mV / |v|),  never below t(25 mV),
    //
    // and the SR latch takes the decision only if CMPCLK is still high then.
    // Otherwise the StrongARM was reset unresolved and the latch keeps its
    // last value, as it does through every reset phase.
    initial cmpout = 1'bx;

    function automatic real decision_time(input real difference);
        real magnitude;
        real delay;
        magnitude = difference < 0.0 ? -difference : difference;
        if (magnitude < 1e-12)
            return 1e6;
        delay = decision_delay + regeneration * $ln(1e-3 / magnitude);
        return delay < fast_delay ? fast_delay : delay;
    endfunction

    // Each rising edge gets its own process, so a decision still pending
    // cannot hide the next edge.
    always @(posedge cmpclk) begin
        fork
            decide();
        join_none
    end

    task automatic decide();
        logic outcome;
        real  difference;
        real  delay;

        difference = v_sl - v_ref - offset - offset_draw + noise_rms * gaussian();
        if (!line_known || cmpclk !== 1'b1) begin
            outcome = 1'bx;
            delay   = decision_delay;
        end else begin
            outcome = difference > 0.0;
            delay   = decision_time(difference);
        end

        #(delay);
        if (cmpclk === 1'b1)
            cmpout = outcome;
    endtask

endmodule
