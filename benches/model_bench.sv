// Trim search on the real-number model, then its midband gain, bandwidth and noise.

`timescale 1ps / 1ps

module model_bench;

    `include "model_parameters.svh"
    `include "tester.svh"

    // The tester clock runs at 1 GHz instead of 10 MHz to keep the run short.
    // The real part of every pole of the model exceeds 2 pi 400 MHz at the
    // five corners, so the 15 ns settling window of a half-trial spans more
    // than 35 of its time constants.
    localparam real CLOCK_PS       = 1000.0;
    localparam real SIGNAL_AMPS    = 1e-6;
    localparam real MIDBAND_HZ     = 10e6;
    localparam real PI             = 3.141592653589793;
    localparam int  SEARCH_CYCLES  = 200;
    localparam int  NOISE_STEPS    = 200000;
    localparam int  SETTLE_STEPS   = 5000;
    localparam real STEP_PS        = 10.0;  // the model's step

    // The transistors' noise figure ends at 2 GHz, so out is read through an
    // eighth-order Butterworth low-pass there. The 2 us record starts near
    // 0.5 MHz instead of 1 MHz, which adds less than 0.1% of the white power.
    localparam real BAND_HZ       = 2e9;
    localparam int  BAND_SECTIONS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       step_high;
    logic       force_hi;
    logic       sample;
    logic       done;
    logic       out_of_range;
    logic [3:0] code;
    logic       searching = 1'b1;
    logic       noise_enable = 1'b0;
    real        stimulus = 0.0;
    real        photocurrent;
    real        out;
    real        held_low;
    real        held_high;
    real        band_gain [BAND_SECTIONS];
    real        band_first [BAND_SECTIONS];
    real        band_second [BAND_SECTIONS];
    real        band_state [BAND_SECTIONS][2];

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
        .INPUT_GAIN               (INPUT_GAIN),
        .INPUT_POLE_HZ            (INPUT_POLE_HZ),
        .INPUT_Q                  (INPUT_Q),
        .FIXED_SIEMENS            (FIXED_SIEMENS),
        .LEG3_SIEMENS             (LEG3_SIEMENS),
        .LEG2_SIEMENS             (LEG2_SIEMENS),
        .LEG1_SIEMENS             (LEG1_SIEMENS),
        .LEG0_SIEMENS             (LEG0_SIEMENS),
        .LOOP_OHMS                (LOOP_OHMS),
        .STAGE_GBW_OHM_HZ         (STAGE_GBW_OHM_HZ),
        .LEG3_FARADS              (LEG3_FARADS),
        .LEG2_FARADS              (LEG2_FARADS),
        .LEG1_FARADS              (LEG1_FARADS),
        .LEG0_FARADS              (LEG0_FARADS),
        .STAGE_S2_FARAD_SECONDS   (STAGE_S2_FARAD_SECONDS),
        .STAGE_S2_SECONDS_SQUARED (STAGE_S2_SECONDS_SQUARED),
        .POST_GAIN                (POST_GAIN),
        .POST_ZERO_HZ             (POST_ZERO_HZ),
        .POST_POLE_HZ             (POST_POLE_HZ),
        .OUTPUT_POLE_HZ           (OUTPUT_POLE_HZ),
        .OUTPUT_Q                 (OUTPUT_Q),
        .REST_VOLTS               (REST_VOLTS),
        .NOISE_DENSITY            (NOISE_DENSITY),
        .NOISE_CORNER_HZ          (NOISE_CORNER_HZ),
        .STEP_PS                  (STEP_PS)
    ) model (
        .photocurrent (photocurrent),
        .code         (code),
        .noise_enable (noise_enable),
        .out          (out)
    );

    // TESTER
    // The clock starts half a model step late, so that no input of the model
    // changes on the step at which the model reads it.
    initial begin
        #5;
        forever #(CLOCK_PS / 2) clk = ~clk;
    end

    always @(posedge clk)
        if (sample) begin
            if (force_hi)
                held_high <= out;
            else
                held_low <= out;
        end

    assign step_high    = (held_low - held_high) > THRESHOLD;
    assign photocurrent = searching ? (force_hi ? HIGH_CURRENT : LOW_CURRENT) : stimulus;

    // MEASUREMENTS
    // Amplitude of out for a sine photocurrent, after at least 20 ns and three
    // periods of settling, over the next two periods.
    task automatic amplitude(input real frequency, output real volts);
        real  period;
        real  settling;
        real  elapsed;
        real  highest;
        real  lowest;

        period   = 1e12 / frequency;
        settling = period * 3.0 > 20000.0 ? period * 3.0 : 20000.0;
        elapsed  = 0.0;
        highest  = -1e9;
        lowest   = 1e9;
        while (elapsed < settling + 2.0 * period) begin
            stimulus = SIGNAL_AMPS * $sin(2.0 * PI * elapsed / period);
            #(STEP_PS);
            elapsed += STEP_PS;
            if (elapsed > settling) begin
                if (out > highest) highest = out;
                if (out < lowest)  lowest = out;
            end
        end
        stimulus = 0.0;
        volts    = (highest - lowest) / 2.0;
    endtask

    // -3 dB point by bisection on a log scale.
    task automatic bandwidth(input real midband_volts, output real corner_hz);
        real low;
        real high;
        real middle;
        real volts;

        low  = MIDBAND_HZ;
        high = 1e11;
        repeat (30) begin
            middle = $sqrt(low * high);
            amplitude(middle, volts);
            if (volts > midband_volts / $sqrt(2.0))
                low = middle;
            else
                high = middle;
        end
        corner_hz = $sqrt(low * high);
    endtask

    // Butterworth sections by the bilinear transform with the corner
    // prewarped, each in transposed direct form II.
    task automatic set_band();
        real warped;
        real q;
        real norm;

        warped = $tan(PI * BAND_HZ * STEP_PS * 1e-12);
        for (int section = 0; section < BAND_SECTIONS; section++) begin
            q    = 1.0 / (2.0 * $cos((2.0 * section + 1.0) * PI / (4.0 * BAND_SECTIONS)));
            norm = 1.0 + warped / q + warped * warped;
            band_gain[section]   = warped * warped / norm;
            band_first[section]  = 2.0 * (warped * warped - 1.0) / norm;
            band_second[section] = (1.0 - warped / q + warped * warped) / norm;
            band_state[section][0] = 0.0;
            band_state[section][1] = 0.0;
        end
    endtask

    function automatic real band_limited(input real volts);
        real x;
        real y;

        y = volts;
        for (int section = 0; section < BAND_SECTIONS; section++) begin
            x = y;
            y = band_gain[section] * x + band_state[section][0];
            band_state[section][0] = 2.0 * band_gain[section] * x - band_first[section] * y + band_state[section][1];
            band_state[section][1] = band_gain[section] * x - band_second[section] * y;
        end
        return y;
    endfunction

    task automatic output_noise(output real volts);
        real sum;
        real squares;
        real mean;
        real banded;

        sum     = 0.0;
        squares = 0.0;
        set_band();
        noise_enable = 1'b1;
        for (int step = 0; step < SETTLE_STEPS + NOISE_STEPS; step++) begin
            #(STEP_PS);
            banded = band_limited(out - REST_VOLTS);
            if (step >= SETTLE_STEPS) begin
                sum     += banded;
                squares += banded * banded;
            end
        end
        noise_enable = 1'b0;
        mean  = sum / NOISE_STEPS;
        volts = $sqrt(squares / NOISE_STEPS - mean * mean);
    endtask

    // SEQUENCE
    initial begin
        real midband_volts;
        real corner_hz;
        real noise_volts;
        real zt_ohms;
        int  cycles;

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        cycles = 0;
        while (!done && cycles < SEARCH_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (!done) begin
            $display("model bench: the search did not finish");
            $fatal(1);
        end
        searching = 1'b0;
        #(STEP_PS / 2);

        amplitude(MIDBAND_HZ, midband_volts);
        zt_ohms = midband_volts / SIGNAL_AMPS;
        bandwidth(midband_volts, corner_hz);
        output_noise(noise_volts);

        $display("code = %0d", code);
        $display("out_of_range = %0d", out_of_range);
        $display("zt_ohms = %.9e", zt_ohms);
        $display("bw_hz = %.9e", corner_hz);
        $display("noise_amps = %.9e", noise_volts / zt_ohms);
        $display("rest_volts = %.9e", REST_VOLTS);
        $finish;
    end

endmodule
