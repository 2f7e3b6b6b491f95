// Trim search on many model dies at once, checked against each die's best code.

`timescale 1ps / 1ps

module logic_bench;

    // TESTER
    `include "tester.svh"
    localparam real STEP_CURRENT = HIGH_CURRENT - LOW_CURRENT;
    localparam real STEP_PS      = 10.0;  // the model's step

    // The tester clock runs at 1 GHz instead of 10 MHz to keep the run short.
    // The slowest model pole of any die stays above 450 MHz, so the 15 ns
    // settling window of a half-trial still spans more than 40 time constants.
    localparam real CLOCK_PS = 1000.0;

    // SEARCH
    localparam int SETTLE         = 15;  // trim_search default
    localparam int SEARCH_CYCLES  = 5 * (2 * SETTLE + 3);
    localparam int TIMEOUT_CYCLES = SEARCH_CYCLES + 20;
    localparam int HOLD_CYCLES    = 20;

    // TYPICAL MODEL PARAMETERS
    // Printed by the model bench at typ in the CI run of commit 390e3a8.
    localparam real INPUT_GAIN       = 9.913192000e-01;
    localparam real INPUT_POLE_HZ    = 1.448396000e+09;
    localparam real FIXED_SIEMENS    = 5.660076928e-04;
    localparam real LEG3_SIEMENS     = 2.563939057e-04;
    localparam real LEG2_SIEMENS     = 1.284277583e-04;
    localparam real LEG1_SIEMENS     = 6.494867513e-05;
    localparam real LEG0_SIEMENS     = 3.142261502e-05;
    localparam real LOOP_OHMS        = 1.981419197e+02;
    localparam real STAGE_GBW_OHM_HZ = 9.719924546e+11;
    localparam real POST_GAIN        = 2.263549905e+00;
    localparam real REST_VOLTS       = 3.165289481e-01;
    localparam real NOISE_DENSITY    = 8.833418887e-12;

    // DIES
    // Sweep and edge dies have nominal legs. An edge die puts the step at one
    // code just above or just below the threshold. Quiet and noisy dies carry
    // leg and gain offsets, and only noisy dies have the model's noise on.
    localparam int  SWEEP_DIES  = 76;
    localparam int  EDGE_DIES   = 16;
    localparam int  QUIET_DIES  = 32;
    localparam int  NOISY_DIES  = 64;
    localparam int  DIES        = SWEEP_DIES + EDGE_DIES + QUIET_DIES + NOISY_DIES;
    localparam real SWEEP_LOW_DB  = 64.5;
    localparam real SWEEP_HIGH_DB = 72.0;
    localparam real SWEEP_STEP_DB = 0.1;
    localparam real EDGE_MARGIN   = 1e-5;  // relative to the threshold
    localparam real LEG_SIGMA     = 0.02;
    localparam real GAIN_SIGMA    = 0.01;
    localparam real POLE_SIGMA    = 0.05;
    localparam real REST_SIGMA    = 0.01;  // V

    // On a noisy die, a trial or check trial at a code whose noiseless step
    // lies within NOISE_SIGMAS standard deviations of the step noise from the
    // threshold may read either way. The die passes with any outcome that the
    // search rule can reach through such readings. Every other reading, and
    // every reading on a die without noise, must match the noiseless step.
    localparam real NOISE_SIGMAS = 4.0;

    localparam real PI = 3.141592653589793;

    typedef enum int {SWEEP, EDGE, QUIET, NOISY} group_t;

    // DIE PARAMETERS
    function automatic group_t group(input int die);
        if (die < SWEEP_DIES)
            return SWEEP;
        if (die < SWEEP_DIES + EDGE_DIES)
            return EDGE;
        if (die < SWEEP_DIES + EDGE_DIES + QUIET_DIES)
            return QUIET;
        return NOISY;
    endfunction

    // xorshift32 on a hash of the die index and the draw number
    function automatic real uniform(input int die, input int draw);
        int unsigned state;
        state = 32'(die + 1) * 32'd2654435761 ^ 32'(draw + 1) * 32'd2246822519;
        repeat (4) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
        end
        return real'(state) / 4294967296.0;
    endfunction

    // Zero mean, unit sigma, bounded to 3.5 sigma.
    function automatic real spread(input int die, input int draw);
        real sum;
        sum = 0.0;
        for (int index = 0; index < 4; index++)
            sum += uniform(die, 4 * draw + index);
        return (sum - 2.0) * $sqrt(3.0);
    endfunction

    function automatic bit mismatched(input int die);
        return group(die) == QUIET || group(die) == NOISY;
    endfunction

    function automatic real offset(input int die, input int draw, input real sigma);
        return mismatched(die) ? 1.0 + sigma * spread(die, draw) : 1.0;
    endfunction

    function automatic real conductance(input logic [3:0] trim, input real fixed,
                                        input real leg3, input real leg2,
                                        input real leg1, input real leg0);
        return fixed + (trim[3] ? 0.0 : leg3) + (trim[2] ? 0.0 : leg2)
                     + (trim[1] ? 0.0 : leg1) + (trim[0] ? 0.0 : leg0);
    endfunction

    function automatic real stage_ohms(input logic [3:0] trim, input real fixed,
                                       input real leg3, input real leg2,
                                       input real leg1, input real leg0);
        real siemens;
        siemens = conductance(trim, fixed, leg3, leg2, leg1, leg0);
        return 1.0 / (siemens * (1.0 + siemens * LOOP_OHMS));
    endfunction

    function automatic logic [3:0] edge_code(input int die);
        case ((die - SWEEP_DIES) / 2)
            0:       return 4'd0;
            1:       return 4'd3;
            2:       return 4'd4;
            3:       return 4'd7;
            4:       return 4'd8;
            5:       return 4'd10;
            6:       return 4'd13;
            default: return 4'd15;
        endcase
    endfunction

    // Post gain that puts the die's untrimmed transimpedance or its edge step
    // in place, before the die's own gain offset.
    function automatic real post_gain(input int die);
        real nominal_code8;
        real target_ohms;
        real edge_ohms;

        nominal_code8 = stage_ohms(4'd8, FIXED_SIEMENS, LEG3_SIEMENS, LEG2_SIEMENS,
                                   LEG1_SIEMENS, LEG0_SIEMENS);
        case (group(die))
            SWEEP:
                target_ohms = 10.0 ** ((SWEEP_LOW_DB + SWEEP_STEP_DB * die) / 20.0);
            EDGE: begin
                edge_ohms   = stage_ohms(edge_code(die), FIXED_SIEMENS, LEG3_SIEMENS,
                                         LEG2_SIEMENS, LEG1_SIEMENS, LEG0_SIEMENS);
                target_ohms = THRESHOLD / STEP_CURRENT * (die % 2 ? 1.0 + EDGE_MARGIN : 1.0 - EDGE_MARGIN)
                            * nominal_code8 / edge_ohms;
            end
            default:
                target_ohms = 10.0 ** ((SWEEP_LOW_DB + (SWEEP_HIGH_DB - SWEEP_LOW_DB) * uniform(die, 100)) / 20.0);
        endcase
        return target_ohms / nominal_code8 / INPUT_GAIN * offset(die, 9, GAIN_SIGMA);
    endfunction

    // SHARED BENCH STATE
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic started = 1'b0;
    int   failures = 0;
    int   finished = 0;

    function automatic string group_name(input int die);
        case (group(die))
            SWEEP:   return "sweep";
            EDGE:    return "edge";
            QUIET:   return "quiet";
            default: return "noisy";
        endcase
    endfunction

    task automatic report(input int die, input string reason);
        $display("FAIL die %0d (%s): %s", die, group_name(die), reason);
        failures++;
    endtask

    // The clock starts half a model step late, so that no input of the model
    // changes on the step at which the model reads it.
    initial begin
        #(STEP_PS / 2);
        forever #(CLOCK_PS / 2) clk = ~clk;
    end

    // DIE ARRAY
    for (genvar die = 0; die < DIES; die++) begin : dies
        localparam real DIE_INPUT_GAIN    = INPUT_GAIN * offset(die, 0, GAIN_SIGMA);
        localparam real DIE_INPUT_POLE_HZ = INPUT_POLE_HZ * offset(die, 1, POLE_SIGMA);
        localparam real DIE_FIXED         = FIXED_SIEMENS * offset(die, 2, LEG_SIGMA);
        localparam real DIE_LEG3          = LEG3_SIEMENS * offset(die, 3, LEG_SIGMA);
        localparam real DIE_LEG2          = LEG2_SIEMENS * offset(die, 4, LEG_SIGMA);
        localparam real DIE_LEG1          = LEG1_SIEMENS * offset(die, 5, LEG_SIGMA);
        localparam real DIE_LEG0          = LEG0_SIEMENS * offset(die, 6, LEG_SIGMA);
        localparam real DIE_GBW_OHM_HZ    = STAGE_GBW_OHM_HZ * offset(die, 7, POLE_SIGMA);
        localparam real DIE_POST_GAIN     = post_gain(die);
        localparam real DIE_REST_VOLTS    = REST_VOLTS + (mismatched(die) ? REST_SIGMA * spread(die, 8) : 0.0);
        localparam bit  NOISY_DIE         = group(die) == NOISY;

        logic       step_high;
        logic       force_hi;
        logic       sample;
        logic [3:0] code;
        logic       done;
        logic       out_of_range;
        logic [7:0] outputs;
        real        photocurrent;
        real        out;
        real        held_low = 0.0;
        real        held_high = 0.0;

        trim_search search (
            .clk          (clk),
            .rst_n        (rst_n),
            .start        (start),
            .step_high    (step_high),
            .force_hi     (force_hi),
            .sample       (sample),
            .code         (code),
            .done         (done),
            .out_of_range (out_of_range)
        );

        atrgc13_model #(
            .INPUT_GAIN       (DIE_INPUT_GAIN),
            .INPUT_POLE_HZ    (DIE_INPUT_POLE_HZ),
            .FIXED_SIEMENS    (DIE_FIXED),
            .LEG3_SIEMENS     (DIE_LEG3),
            .LEG2_SIEMENS     (DIE_LEG2),
            .LEG1_SIEMENS     (DIE_LEG1),
            .LEG0_SIEMENS     (DIE_LEG0),
            .LOOP_OHMS        (LOOP_OHMS),
            .STAGE_GBW_OHM_HZ (DIE_GBW_OHM_HZ),
            .POST_GAIN        (DIE_POST_GAIN),
            .REST_VOLTS       (DIE_REST_VOLTS),
            .NOISE_DENSITY    (NOISE_DENSITY),
            .SEED             (die + 1),
            .STEP_PS          (STEP_PS)
        ) model (
            .photocurrent (photocurrent),
            .code         (code),
            .noise_enable (NOISY_DIE),
            .out          (out)
        );

        // Icarus 13 returns 1 from $isunknown on a concatenation of known
        // values, so the outputs are gathered on one wire first.
        assign outputs = {force_hi, sample, code, done, out_of_range};

        // TRACK-AND-HOLD AND COMPARATOR
        always @(posedge clk)
            if (sample) begin
                if (force_hi)
                    held_high <= out;
                else
                    held_low <= out;
            end

        assign step_high    = (held_low - held_high) > THRESHOLD;
        assign photocurrent = force_hi ? HIGH_CURRENT : LOW_CURRENT;

        // EXPECTED OUTCOME
        function automatic real step_volts(input logic [3:0] trim);
            return DIE_INPUT_GAIN * DIE_POST_GAIN * STEP_CURRENT
                 * stage_ohms(trim, DIE_FIXED, DIE_LEG3, DIE_LEG2, DIE_LEG1, DIE_LEG0);
        endfunction

        // Sigma of the held step, from the stationary covariance of the model's
        // two discrete poles driven by its white input noise. The low and high
        // samples are many time constants apart, so their noise adds in power.
        function automatic real step_sigma(input logic [3:0] trim);
            real siemens;
            real input_factor;
            real stage_factor;
            real drive;
            real input_variance;
            real covariance;
            real stage_variance;

            if (!NOISY_DIE)
                return 0.0;
            siemens        = 1.0 / stage_ohms(trim, DIE_FIXED, DIE_LEG3, DIE_LEG2, DIE_LEG1, DIE_LEG0);
            input_factor   = $exp(-2.0 * PI * DIE_INPUT_POLE_HZ * STEP_PS * 1e-12);
            stage_factor   = $exp(-2.0 * PI * DIE_GBW_OHM_HZ * siemens * STEP_PS * 1e-12);
            drive          = (1.0 - input_factor) * DIE_INPUT_GAIN
                           * NOISE_DENSITY / $sqrt(2.0 * STEP_PS * 1e-12);
            input_variance = drive ** 2 / (1.0 - input_factor ** 2);
            covariance     = (1.0 - stage_factor) / siemens * input_variance
                           / (1.0 - input_factor * stage_factor);
            stage_variance = (((1.0 - stage_factor) / siemens) ** 2 * input_variance
                              + 2.0 * input_factor * stage_factor * (1.0 - stage_factor) / siemens * covariance)
                           / (1.0 - stage_factor ** 2);
            return DIE_POST_GAIN * $sqrt(2.0 * stage_variance);
        endfunction

        // Bit 0 if the step at this code can read low, bit 1 if it can read high.
        function automatic logic [1:0] readings(input logic [3:0] trim);
            real margin;
            margin = step_volts(trim) - THRESHOLD;
            if (margin > NOISE_SIGMAS * step_sigma(trim))
                return 2'b10;
            if (margin <= -NOISE_SIGMAS * step_sigma(trim))
                return 2'b01;
            return 2'b11;
        endfunction

        // Outcomes of the search rule as a mask over {out_of_range, code}.
        function automatic logic [31:0] outcomes();
            logic [15:0] codes;
            logic [15:0] next;
            logic [3:0]  trial;
            logic [3:0]  kept;
            logic [31:0] reached;
            logic [1:0]  reading;

            codes = 16'd1 << 8;
            for (int bit_index = 3; bit_index >= 0; bit_index--) begin
                trial = 4'd1 << bit_index;
                next  = '0;
                for (int value = 0; value < 16; value++)
                    if (codes[value]) begin
                        reading = readings(4'(value));
                        if (reading[0]) begin
                            kept = 4'(value);
                            next[bit_index > 0 ? kept | (trial >> 1) : kept] = 1'b1;
                        end
                        if (reading[1]) begin
                            kept = 4'(value) & ~trial;
                            next[bit_index > 0 ? kept | (trial >> 1) : kept] = 1'b1;
                        end
                    end
                codes = next;
            end

            reached = '0;
            for (int value = 0; value < 16; value++)
                if (codes[value]) begin
                    reading = readings(4'(value));
                    if (reading[0])
                        reached[(value == 15 ? 16 : 0) + value] = 1'b1;
                    if (reading[1])
                        reached[(value == 0 || value == 15 ? 16 : 0) + value] = 1'b1;
                end
            return reached;
        endfunction

        function automatic string outcome_list(input logic [31:0] mask);
            string text;
            text = "";
            for (int index = 0; index < 32; index++)
                if (mask[index]) begin
                    if (text != "")
                        text = {text, " "};
                    text = {text, $sformatf("%0d/%0d", index % 16, index / 16)};
                end
            return text;
        endfunction

        // CHECKS
        initial begin
            logic [3:0]  best;
            logic        best_range;
            logic [31:0] accepted;
            logic [3:0]  found;
            logic        found_range;
            int          cycles;
            int          slips;

            // Best code and expected outcome
            best = 4'd0;
            for (int value = 0; value < 16; value++)
                if (step_volts(4'(value)) <= THRESHOLD)
                    best = 4'(value);
            best_range = step_volts(4'd0) > THRESHOLD || best == 4'd15;
            accepted   = outcomes();
            if (!accepted[{best_range, best}])
                report(die, $sformatf("best code %0d/%0d is no outcome of the search rule (%s)",
                                      best, best_range, outcome_list(accepted)));

            wait (started);
            cycles = 0;
            while (!done && cycles < TIMEOUT_CYCLES) begin
                @(posedge clk);
                #1;
                cycles++;
            end

            if (!done)
                report(die, $sformatf("no done after %0d cycles", cycles));
            else begin
                found       = code;
                found_range = out_of_range;
                if ($isunknown(outputs))
                    report(die, $sformatf("unknown outputs %b at done", outputs));
                else if (!accepted[{found_range, found}])
                    report(die, $sformatf("code/out_of_range %0d/%0d, expected %s (%.2f dBohm at code 8)",
                                          found, found_range, outcome_list(accepted),
                                          20.0 * $log10(step_volts(4'd8) / STEP_CURRENT)));

                slips = 0;
                repeat (HOLD_CYCLES) begin
                    @(posedge clk);
                    #1;
                    if (done !== 1'b1 || code !== found || out_of_range !== found_range
                        || sample !== 1'b0 || force_hi !== 1'b0)
                        slips++;
                end
                if (slips > 0)
                    report(die, $sformatf("outputs moved in %0d of %0d cycles after done", slips, HOLD_CYCLES));
            end

            finished++;
        end
    end

    // SEQUENCE
    // Every die's checks are bounded in cycles, so the wait below ends.
    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        started = 1'b1;

        wait (finished == DIES);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
