// Real-number model of the atrgc13 front end at one corner.

`timescale 1ps / 1ps

`include "model/atrgc13_typ.svh"

module atrgc13_model #(
    // INPUT STAGE
    // Current gain over 1 + s/w + (Q s/w)^2, with w = 2 pi INPUT_POLE_HZ. A Q
    // of 0 leaves a single pole.
    parameter real INPUT_GAIN    = `ATRGC13_TYP_INPUT_GAIN,  // current into a over photocurrent, 10 MHz
    parameter real INPUT_POLE_HZ = `ATRGC13_TYP_INPUT_POLE_HZ,
    parameter real INPUT_Q       = `ATRGC13_TYP_INPUT_Q,

    // INTER-STAGE AND TRIM ARRAY
    // A set bit turns its leg off. With G the array's conductance, the stage's
    // transimpedance is 1/(G (1 + G LOOP_OHMS) + s C + s^2 K), so its loop gain
    // at midband is 1/(G LOOP_OHMS). C is 1/(2 pi STAGE_GBW_OHM_HZ) plus the
    // farads of every leg that is on, and K is linear in G.
    parameter real FIXED_SIEMENS    = `ATRGC13_TYP_FIXED_SIEMENS,
    parameter real LEG3_SIEMENS     = `ATRGC13_TYP_LEG3_SIEMENS,
    parameter real LEG2_SIEMENS     = `ATRGC13_TYP_LEG2_SIEMENS,
    parameter real LEG1_SIEMENS     = `ATRGC13_TYP_LEG1_SIEMENS,
    parameter real LEG0_SIEMENS     = `ATRGC13_TYP_LEG0_SIEMENS,
    parameter real LOOP_OHMS        = `ATRGC13_TYP_LOOP_OHMS,
    parameter real STAGE_GBW_OHM_HZ = `ATRGC13_TYP_STAGE_GBW_OHM_HZ,  // fixed leg alone, first order
    parameter real LEG3_FARADS      = `ATRGC13_TYP_LEG3_FARADS,
    parameter real LEG2_FARADS      = `ATRGC13_TYP_LEG2_FARADS,
    parameter real LEG1_FARADS      = `ATRGC13_TYP_LEG1_FARADS,
    parameter real LEG0_FARADS      = `ATRGC13_TYP_LEG0_FARADS,
    parameter real STAGE_S2_FARAD_SECONDS   = `ATRGC13_TYP_STAGE_S2_FARAD_SECONDS,    // K at G = 0
    parameter real STAGE_S2_SECONDS_SQUARED = `ATRGC13_TYP_STAGE_S2_SECONDS_SQUARED,  // K per siemens

    // CS1, CS2 AND BUFFER
    // POST_GAIN (1 + s/wz) / ((1 + s/wp) (1 + s/wo + (OUTPUT_Q s/wo)^2)). cs2's
    // degeneration capacitor gives the zero and the pole above it, which lift
    // the response where d rolls off.
    parameter real POST_GAIN      = `ATRGC13_TYP_POST_GAIN,  // out over d, 10 MHz
    parameter real POST_ZERO_HZ   = `ATRGC13_TYP_POST_ZERO_HZ,
    parameter real POST_POLE_HZ   = `ATRGC13_TYP_POST_POLE_HZ,
    parameter real OUTPUT_POLE_HZ = `ATRGC13_TYP_OUTPUT_POLE_HZ,
    parameter real OUTPUT_Q       = `ATRGC13_TYP_OUTPUT_Q,
    parameter real REST_VOLTS     = `ATRGC13_TYP_REST_VOLTS,  // out with no photocurrent

    // NOISE
    // Density at in of NOISE_DENSITY (1 + (f/NOISE_CORNER_HZ)^2)^(1/2) A/sqrt(Hz)
    parameter real NOISE_DENSITY   = `ATRGC13_TYP_NOISE_DENSITY,
    parameter real NOISE_CORNER_HZ = `ATRGC13_TYP_NOISE_CORNER_HZ,
    parameter int  SEED            = 1,

    parameter real STEP_PS = 10.0
) (
    input  real        photocurrent,  // A into in
    input  logic [3:0] code,
    input  logic       noise_enable,
    output real        out
);

    localparam real PI       = 3.141592653589793;
    localparam real STEP     = STEP_PS * 1e-12;
    localparam real INPUT_W  = 2.0 * PI * INPUT_POLE_HZ;
    localparam real ZERO_W   = 2.0 * PI * POST_ZERO_HZ;
    localparam real POLE_W   = 2.0 * PI * POST_POLE_HZ;
    localparam real OUTPUT_W = 2.0 * PI * OUTPUT_POLE_HZ;

    // Sections in signal order: input stage, inter-stage, lift, output pair
    localparam int         SECTIONS = 4;
    localparam logic [1:0] INPUT    = 2'd0;
    localparam logic [1:0] STAGE    = 2'd1;
    localparam logic [1:0] LIFT     = 2'd2;
    localparam logic [1:0] OUTPUT   = 2'd3;

    real         noise_current;
    real         rising_draw;    // last draw of the rising part
    real         drive;          // photocurrent and noise, into in
    real         input_current;  // into a
    real         stage_volts;    // fall of d below its rest level
    real         lifted_volts;
    real         post_volts;     // fall of out below its rest level
    real         b0 [SECTIONS];
    real         b1 [SECTIONS];
    real         b2 [SECTIONS];
    real         a1 [SECTIONS];
    real         a2 [SECTIONS];
    real         first [SECTIONS];
    real         second [SECTIONS];
    logic [3:0]  stage_code;
    int unsigned noise_state;

    // TRANSFER
    function automatic real conductance(input logic [3:0] trim);
        return FIXED_SIEMENS
             + (trim[3] ? 0.0 : LEG3_SIEMENS)
             + (trim[2] ? 0.0 : LEG2_SIEMENS)
             + (trim[1] ? 0.0 : LEG1_SIEMENS)
             + (trim[0] ? 0.0 : LEG0_SIEMENS);
    endfunction

    function automatic real capacitance(input logic [3:0] trim);
        return 1.0 / (2.0 * PI * STAGE_GBW_OHM_HZ)
             + (trim[3] ? 0.0 : LEG3_FARADS)
             + (trim[2] ? 0.0 : LEG2_FARADS)
             + (trim[1] ? 0.0 : LEG1_FARADS)
             + (trim[0] ? 0.0 : LEG0_FARADS);
    endfunction

    // (n0 + n1 s + n2 s^2) / (d0 + d1 s + d2 s^2) by the bilinear transform.
    task automatic set_section(input logic [1:0] section, input real n0, input real n1, input real n2,
                               input real d0, input real d1, input real d2);
        real k;
        real norm;
        k    = 2.0 / STEP;
        norm = d0 + d1 * k + d2 * k * k;
        b0[section] = (n0 + n1 * k + n2 * k * k) / norm;
        b1[section] = 2.0 * (n0 - n2 * k * k) / norm;
        b2[section] = (n0 - n1 * k + n2 * k * k) / norm;
        a1[section] = 2.0 * (d0 - d2 * k * k) / norm;
        a2[section] = (d0 - d1 * k + d2 * k * k) / norm;
    endtask

    task automatic set_stage(input logic [3:0] trim);
        real siemens;
        siemens = conductance(trim);
        set_section(STAGE, 1.0, 0.0, 0.0, siemens * (1.0 + siemens * LOOP_OHMS), capacitance(trim),
                    STAGE_S2_FARAD_SECONDS + siemens * STAGE_S2_SECONDS_SQUARED);
        stage_code = trim;
    endtask

    // NOISE
    // xorshift32, so that Icarus and Verilator draw the same sequence
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    // Unit draws over a step T have a density of (2 T)^(1/2). The step to step
    // difference of a second sequence rises as 2 pi f T and gives the rising
    // part. Box-Muller yields both sequences from one pair of uniform draws.
    task automatic draw_noise();
        real radius;
        real angle;
        real rising;
        radius        = $sqrt(-2.0 * $ln(uniform()));
        angle         = 2.0 * PI * uniform();
        rising        = radius * $sin(angle);
        noise_current = NOISE_DENSITY / $sqrt(2.0 * STEP)
                      * (radius * $cos(angle) + (rising - rising_draw) / (2.0 * PI * NOISE_CORNER_HZ * STEP));
        rising_draw   = rising;
    endtask

    initial begin
        noise_state   = 32'(SEED) * 32'd2654435761 + 32'd1;
        noise_current = 0.0;
        rising_draw   = 0.0;
        for (int section = 0; section < SECTIONS; section++) begin
            first[section]  = 0.0;
            second[section] = 0.0;
        end
        set_section(INPUT, INPUT_GAIN, 0.0, 0.0, 1.0, 1.0 / INPUT_W, (INPUT_Q / INPUT_W) ** 2);
        set_stage(4'd0);
        set_section(LIFT, 1.0, 1.0 / ZERO_W, 0.0, 1.0, 1.0 / POLE_W, 0.0);
        set_section(OUTPUT, POST_GAIN, 0.0, 0.0, 1.0, 1.0 / OUTPUT_W, (OUTPUT_Q / OUTPUT_W) ** 2);
        out = REST_VOLTS;
    end

    // TIME STEP
    // Each section runs in transposed direct form II. The sections are written
    // out, because a loop over them doubles the time a step takes in Icarus.
    always #(STEP_PS) begin
        if (code !== stage_code)
            set_stage(code);
        if (noise_enable)
            draw_noise();
        else
            noise_current = 0.0;

        drive          = photocurrent + noise_current;
        input_current  = b0[INPUT] * drive + first[INPUT];
        first[INPUT]   = b1[INPUT] * drive - a1[INPUT] * input_current + second[INPUT];
        second[INPUT]  = b2[INPUT] * drive - a2[INPUT] * input_current;

        stage_volts    = b0[STAGE] * input_current + first[STAGE];
        first[STAGE]   = b1[STAGE] * input_current - a1[STAGE] * stage_volts + second[STAGE];
        second[STAGE]  = b2[STAGE] * input_current - a2[STAGE] * stage_volts;

        lifted_volts   = b0[LIFT] * stage_volts + first[LIFT];
        first[LIFT]    = b1[LIFT] * stage_volts - a1[LIFT] * lifted_volts + second[LIFT];
        second[LIFT]   = b2[LIFT] * stage_volts - a2[LIFT] * lifted_volts;

        post_volts     = b0[OUTPUT] * lifted_volts + first[OUTPUT];
        first[OUTPUT]  = b1[OUTPUT] * lifted_volts - a1[OUTPUT] * post_volts + second[OUTPUT];
        second[OUTPUT] = b2[OUTPUT] * lifted_volts - a2[OUTPUT] * post_volts;

        out = REST_VOLTS - post_volts;
    end

endmodule
