// Real-number model of the atrgc13 front end at one corner.

`timescale 1ps / 1ps

module atrgc13_model #(
    // INPUT STAGE
    parameter real INPUT_GAIN    = 0.991,   // current into a over photocurrent, 10 MHz
    parameter real INPUT_POLE_HZ = 1.45e9,

    // INTER-STAGE AND TRIM ARRAY
    // A set bit turns its leg off. The stage's transimpedance at 10 MHz is
    // 1/(G (1 + G LOOP_OHMS)), so its loop gain is 1/(G LOOP_OHMS).
    parameter real FIXED_SIEMENS    = 5.66e-4,
    parameter real LEG3_SIEMENS     = 2.56e-4,
    parameter real LEG2_SIEMENS     = 1.28e-4,
    parameter real LEG1_SIEMENS     = 6.49e-5,
    parameter real LEG0_SIEMENS     = 3.14e-5,
    parameter real LOOP_OHMS        = 198.0,
    parameter real STAGE_GBW_OHM_HZ = 9.72e11,  // closed-loop pole times transimpedance

    // CS1, CS2 AND BUFFER
    parameter real POST_GAIN  = 2.264,  // out over d, 10 MHz
    parameter real REST_VOLTS = 0.317,  // out with no photocurrent

    // NOISE
    parameter real NOISE_DENSITY = 8.83e-12,  // A/sqrt(Hz), white, at in
    parameter int  SEED          = 1,

    parameter real STEP_PS = 10.0
) (
    input  real        photocurrent,  // A into in
    input  logic [3:0] code,
    input  logic       noise_enable,
    output real        out
);

    localparam real PI   = 3.141592653589793;
    localparam real STEP = STEP_PS * 1e-12;

    real         input_current;  // into a, after the input pole
    real         stage_volts;    // fall of d below its rest level
    real         stage_ohms;
    real         stage_pole_hz;
    real         noise_current;
    int unsigned noise_state;

    // TRANSFER
    function automatic real conductance(input logic [3:0] trim);
        return FIXED_SIEMENS
             + (trim[3] ? 0.0 : LEG3_SIEMENS)
             + (trim[2] ? 0.0 : LEG2_SIEMENS)
             + (trim[1] ? 0.0 : LEG1_SIEMENS)
             + (trim[0] ? 0.0 : LEG0_SIEMENS);
    endfunction

    function automatic real stage_transimpedance(input logic [3:0] trim);
        real siemens;
        siemens = conductance(trim);
        return 1.0 / (siemens * (1.0 + siemens * LOOP_OHMS));
    endfunction

    // One pole, exact for an input held over the step.
    function automatic real settle(input real state, input real target, input real pole_hz);
        return state + (target - state) * (1.0 - $exp(-2.0 * PI * pole_hz * STEP));
    endfunction

    // NOISE
    // xorshift32 and Box-Muller, so Icarus and Verilator draw the same sequence.
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    initial begin
        noise_state   = 32'(SEED) * 32'd2654435761 + 32'd1;
        input_current = 0.0;
        stage_volts   = 0.0;
        out           = REST_VOLTS;
    end

    // TIME STEP
    // White noise of density N over a step T has a variance of N^2 / (2 T).
    always #(STEP_PS) begin
        noise_current = noise_enable ? NOISE_DENSITY / $sqrt(2.0 * STEP) * gaussian() : 0.0;
        stage_ohms    = stage_transimpedance(code);
        stage_pole_hz = STAGE_GBW_OHM_HZ / stage_ohms;
        input_current = settle(input_current, INPUT_GAIN * (photocurrent + noise_current), INPUT_POLE_HZ);
        stage_volts   = settle(stage_volts, stage_ohms * input_current, stage_pole_hz);
        out           = REST_VOLTS - POST_GAIN * stage_volts;
    end

endmodule
