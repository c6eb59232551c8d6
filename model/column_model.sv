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

    localparam int ROWS    = 16;
    localparam int BITS    = 5;
    localparam int HALF    = ROWS;
    localparam int DAC     = ROWS + 1;
    localparam int PLATES  = ROWS + 1 + BITS;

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
    real cell_tau;           // settling time constant of a cell plate, ns
    real half_tau;           // the same of the half unit, ns
    real dac_tau  [BITS];    // the same of each DAC group, ns
    bit  comparator_known;   // the file holds the comparator's figures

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
    localparam int KEYS = 22;

    // The comparator's four keys may be left out together, for a bench that
    // reads the sum line alone; every decision is then unknown.
    localparam int FIRST_COMPARATOR_KEY = 11;
    localparam int LAST_COMPARATOR_KEY  = 14;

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
            14:      return "regeneration_ns";
            15:      return "cell_tau_ns";
            16:      return "half_tau_ns";
            17:      return "dac0_tau_ns";
            18:      return "dac1_tau_ns";
            19:      return "dac2_tau_ns";
            20:      return "dac3_tau_ns";
            default: return "dac4_tau_ns";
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

        comparator_known = 1'b0;
        for (int k = FIRST_COMPARATOR_KEY; k <= LAST_COMPARATOR_KEY; k++)
            comparator_known |= seen[k];
        for (int k = 0; k < KEYS; k++)
            if (!seen[k] && (comparator_known || k < FIRST_COMPARATOR_KEY || k > LAST_COMPARATOR_KEY))
                $fatal(1, "column_model: %s has no key %s", path, key_name(k));

        vrst           = values[0];
        pedestal       = 1e-3 * values[1];
        ref_pedestal   = 1e-3 * values[2];
        ref_coupling   = values[3];
        cell_step      = 1e-3 * values[4];
        half_step      = 1e-3 * values[5];
        for (int k = 0; k < BITS; k++)
            dac_step[k] = 1e-3 * values[6 + k];
        cell_tau       = values[15];
        half_tau       = values[16];
        for (int k = 0; k < BITS; k++)
            dac_tau[k] = values[17 + k];
        for (int k = 15; k < KEYS; k++)
            if (values[k] < 0.0)
                $fatal(1, "column_model: %s gives %s a negative time", path, key_name(k));

        if (comparator_known) begin
            offset         = 1e-3 * values[11];
            decision_delay = values[12];
            fast_delay     = values[13];
            regeneration   = values[14];
            if (fast_delay <= 0.0 || decision_delay < fast_delay || regeneration < 0.0)
                $fatal(1, "column_model: %s holds no usable decision times", path);
        end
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
        seat_plates();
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
    // Every plate moves SL by its own step, settling from wherever it stood
    // with its own time constant. Released at t0, the lines stand at
    //
    //   V(SL)  = VRST + Vped + sum over plates of q(t) - q(t0)
    //   V(REF) = VRST + Vped,ref + coupling * (V(SL) - VRST - Vped)
    //
    // where q is the share of its step that a plate has moved SL by, which
    // approaches step * p, p being the plate's state (1 at VDDA). Settled, N
    // active ones, the half unit and the DAC's trial bits give
    // VRST + Vped + (N + 1/2 - trial units) counts.
    logic [ROWS-1:0] plates;
    logic            line_known;
    logic            line_open;
    real             charge_open;
    real             v_open;

    real     moved_from [PLATES];
    real     moved_to   [PLATES];
    realtime moved_at   [PLATES];

    // Share of the steps still to come at the last decision, V
    real  plate_residue;
    real  dac_residue;
    event sampled;

    assign plates = actq & {ROWS{eval & ~pda}} & weight;

    function automatic real plate_step(input int plate);
        if (plate < ROWS)  return cell_step * (1.0 + cell_error[plate]);
        if (plate == HALF) return half_step * (1.0 + half_error);
        return dac_step[plate - DAC] * (1.0 + dac_error[plate - DAC]);
    endfunction

    function automatic real plate_tau(input int plate);
        if (plate < ROWS)  return cell_tau;
        if (plate == HALF) return half_tau;
        return dac_tau[plate - DAC];
    endfunction

    // An unknown plate counts as low; the line is then unknown.
    function automatic real plate_target(input int plate);
        logic state;
        if (plate < ROWS)       state = plates[plate];
        else if (plate == HALF) state = half;
        else                    state = dac[plate - DAC];
        return state === 1'b1 ? plate_step(plate) : 0.0;
    endfunction

    function automatic real plate_charge(input int plate, input realtime now);
        real tau;
        tau = plate_tau(plate);
        if (tau <= 0.0)
            return moved_to[plate];
        return moved_to[plate] + (moved_from[plate] - moved_to[plate]) * $exp(-(now - moved_at[plate]) / tau);
    endfunction

    function automatic real line_charge(input realtime now);
        real total = 0.0;
        for (int p = 0; p < PLATES; p++)
            total += plate_charge(p, now);
        return total;
    endfunction

    // A plate whose drive changes starts from where it stands now.
    task automatic move_plates();
        real target;
        for (int p = 0; p < PLATES; p++) begin
            target = plate_target(p);
            if (target != moved_to[p]) begin
                moved_from[p] = plate_charge(p, $realtime);
                moved_to[p]   = target;
                moved_at[p]   = $realtime;
            end
        end
    endtask

    // Every plate at rest in its present state, as after a new draw
    task automatic seat_plates();
        for (int p = 0; p < PLATES; p++) begin
            moved_to[p]   = plate_target(p);
            moved_from[p] = moved_to[p];
            moved_at[p]   = $realtime;
        end
    endtask

    // V(SL) and V(REF) at this instant. A bench may hold v_sl with force.
    task automatic update_lines();
        if (!line_open) begin
            v_sl  = vrst;
            v_ref = vrst;
        end else begin
            v_sl  = v_open + line_charge($realtime) - charge_open;
            v_ref = vrst + ref_pedestal + ref_coupling * (v_sl - v_open);
        end
    endtask

    task automatic measure_residues();
        plate_residue = 0.0;
        dac_residue   = 0.0;
        for (int p = 0; p < PLATES; p++)
            if (p < DAC) plate_residue += moved_to[p] - plate_charge(p, $realtime);
            else         dac_residue   += moved_to[p] - plate_charge(p, $realtime);
        plate_residue = plate_residue < 0.0 ? -plate_residue : plate_residue;
        dac_residue   = dac_residue < 0.0 ? -dac_residue : dac_residue;
    endtask

    initial begin
        line_open     = 1'b0;
        line_known    = 1'b1;
        charge_open   = 0.0;
        v_open        = 0.0;
        plate_residue = 0.0;
        dac_residue   = 0.0;
    end

    // In power-down and while RSTL is high the switches hold both lines at
    // VRST. The line is unknown while RSTL, PDA or a moving plate is.
    always @(plates or half or dac or rstl or pda) begin
        move_plates();
        if (pda === 1'b1 || rstl === 1'b1) begin
            line_open  = 1'b0;
            line_known = 1'b1;
        end else if (rstl === 1'b0 && pda === 1'b0) begin
            if (!line_open) begin
                line_open   = 1'b1;
                charge_open = line_charge($realtime);
                ktc_draw    = ktc_rms * gaussian();
                v_open      = vrst + pedestal + ktc_draw;
            end
            line_known = (^{plates, half, dac}) !== 1'bx;
        end else begin
            line_known = 1'b0;
        end
        update_lines();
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

        update_lines();
        measure_residues();
        -> sampled;

        difference = v_sl - v_ref - offset - offset_draw + noise_rms * gaussian();
        if (!line_known || !comparator_known || cmpclk !== 1'b1) begin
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
