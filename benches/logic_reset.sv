// Unknown outputs of trim_search in reset and after its release.

`timescale 1ns / 1ps

module logic_reset;

    localparam real CLOCK_PERIOD = 100.0;  // 10 MHz tester clock

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       step_high = 1'bx;
    logic       force_hi;
    logic       sample;
    logic [3:0] code;
    logic       done;
    logic       out_of_range;
    wire  [7:0] outputs;

    int         unknowns = 0;
    int         seed = 13;
    int         idle_cycles[] = '{1, 1, 3, 20, 200};  // between probes

    trim_search dut (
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

    assign outputs = {force_hi, sample, code, done, out_of_range};

    task automatic probe(input string phase);
        int count;
        count = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        if (count > 0)
            $display("UNKNOWN %s at %0t: force_hi sample code done out_of_range %b %b %b %b %b",
                     phase, $time, force_hi, sample, code, done, out_of_range);
        unknowns += count;
    endtask

    task automatic clock_cycles(input int cycles);
        repeat (cycles) begin
            #(CLOCK_PERIOD / 2) clk = 1'b1;
            #(CLOCK_PERIOD / 2) clk = 1'b0;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // RESET WITH UNKNOWN CLOCK AND INPUTS
        // rst_n leaves X for 0 a little after time 0, as a driven reset line
        // would, so that the asynchronous reset sees a falling edge.
        #10 rst_n = 1'b0;
        #10 probe("reset, clock unknown");
        #200 probe("reset, clock unknown");
        clk = 1'b0;
        #50 probe("reset, clock low");

        // RESET WITH TOGGLING INPUTS
        repeat (40) begin
            start     = $random(seed);
            step_high = $random(seed);
            #(CLOCK_PERIOD / 4) clk = 1'b1;
            #1 start = $random(seed);
            probe("reset, inputs toggling");
            #(CLOCK_PERIOD / 4 - 1) step_high = $random(seed);
            #(CLOCK_PERIOD / 2) clk = 1'b0;
            probe("reset, inputs toggling");
        end

        // RESET WITH RUNNING CLOCK AND UNKNOWN INPUTS
        start     = 1'bx;
        step_high = 1'bx;
        clock_cycles(10);
        probe("reset, inputs unknown");

        // RELEASE WITH IDLE INPUTS
        start     = 1'b0;
        step_high = 1'b0;
        #(CLOCK_PERIOD / 4) rst_n = 1'b1;
        #1 probe("release");
        foreach (idle_cycles[index]) begin
            clock_cycles(idle_cycles[index]);
            probe("idle after release");
        end

        $display("unknown_outputs = %0d", unknowns);
        $finish(0);
    end

endmodule
