`timescale 1ns / 1ps

module trim_search_tb;

    localparam int    SETTLE           = 15;
    localparam real   CLOCK_PERIOD     = 100.0;  // 10 MHz bench clock
    localparam real   COMPARATOR_DELAY = 60.0;
    localparam int    SEARCH_CYCLES    = 5 * (2 * SETTLE + 3);  // four trials and the check
    localparam int    TIMEOUT_CYCLES   = SEARCH_CYCLES + 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       step_high = 1'bx;
    logic       force_hi;
    logic       sample;
    logic [3:0] code;
    logic       done;
    logic       out_of_range;
    logic [7:0] outputs;

    int         true_code = 0;
    int         failures = 0;
    int         low_samples = 0;
    int         high_samples = 0;
    int         window = 0;
    logic       sample_previous = 1'b0;
    logic       force_previous = 1'b0;
    logic [3:0] code_previous = 4'd8;

    trim_search #(.SETTLE(SETTLE)) dut (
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

    // Icarus 13 returns 1 from $isunknown on a concatenation of known
    // values, so the outputs are gathered on one wire first.
    assign outputs = {force_hi, sample, code, done, out_of_range};

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // TESTER MODEL
    // step_high is driven unknown between decisions, so a read at the wrong
    // cycle shows up as an unknown code.
    always @(posedge clk)
        if (sample && force_hi)
            step_high <= #COMPARATOR_DELAY (int'(code) > true_code);

    always @(posedge sample or negedge force_hi)
        step_high <= 1'bx;

    // SEQUENCE MONITOR
    always @(posedge clk) begin
        if (sample) begin
            if (force_hi)
                high_samples++;
            else
                low_samples++;
        end

        // The outputs stay unknown until the first clock edge in reset, and
        // the sequence is judged out of reset only. An unknown condition
        // counts as a failure.
        if (rst_n) begin
            if ((sample && sample_previous) !== 1'b0) begin
                $display("FAIL: sample high for more than one cycle at %0t", $time);
                failures++;
            end

            if ((sample && !sample_previous && window < SETTLE) !== 1'b0) begin
                $display("FAIL: sample after %0d settled cycles at %0t", window, $time);
                failures++;
            end
        end

        if (force_hi !== force_previous || code !== code_previous)
            window = 1;
        else
            window++;

        sample_previous = sample;
        force_previous  = force_hi;
        code_previous   = code;
    end

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            $display("FAIL: %s at %0t", message, $time);
            failures++;
        end
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    // A target below 0 puts every code above the threshold, and one of 15 or
    // more puts every code below it.
    task automatic run_search(input int target);
        int   cycles;
        int   expected;
        logic rejected;

        expected     = target < 0 ? 0 : target > 15 ? 15 : target;
        rejected     = target < 0 || target >= 15;
        true_code    = target;
        low_samples  = 0;
        high_samples = 0;
        pulse_start();
        wait_cycles(1);
        check(!done, "done cleared by start");
        check(code == 4'd8, "first trial is code 8");

        wait_done(cycles);
        check(done, $sformatf("search for code %0d ended", target));
        check(cycles + 1 == SEARCH_CYCLES,  // one edge spent above
              $sformatf("search in %0d cycles, got %0d", SEARCH_CYCLES, cycles + 1));
        check(code == 4'(expected), $sformatf("code %0d found, got %0d", expected, code));
        check(out_of_range == rejected,
              $sformatf("out_of_range %0d for target %0d, got %0d", rejected, target, out_of_range));
        check(!$isunknown(outputs), "outputs known after search");
        check(!force_hi, "force_hi low after search");
        check(low_samples == 5 && high_samples == 5,
              $sformatf("5 + 5 samples, got %0d + %0d", low_samples, high_samples));

        wait_cycles(50);
        check(done && code == 4'(expected) && out_of_range == rejected, "done, code and out_of_range hold");
        check(low_samples + high_samples == 10, "no sample after done");
    endtask

    int codes[] = '{0, 15, 8, 7, 5, 10, 1, 14, 3, 12, -1, 16, -5};

    initial begin
        int cycles;

        $timeformat(-9, 0, " ns", 0);

        // RESET
        wait_cycles(3);
        check(!$isunknown(outputs), "outputs known in reset");
        check(code == 4'd8, "code 8 in reset");
        check(!force_hi && !sample && !done, "force_hi, sample, done low in reset");
        @(negedge clk) rst_n = 1'b1;
        wait_cycles(5);
        check(code == 4'd8 && !done && !sample && !force_hi, "idle after reset");

        // SEARCHES
        foreach (codes[index])
            run_search(codes[index]);

        // START AS A LEVEL
        true_code    = 6;
        low_samples  = 0;
        high_samples = 0;
        @(negedge clk) start = 1'b1;
        wait_cycles(2);
        wait_done(cycles);
        check(code == 4'd6, $sformatf("level start finds 6, got %0d", code));
        wait_cycles(2 * SEARCH_CYCLES);
        check(done && low_samples + high_samples == 10, "level start runs one search");
        @(negedge clk) start = 1'b0;

        // RESTART DURING A SEARCH
        true_code = 2;
        pulse_start();
        wait_cycles(SEARCH_CYCLES / 2);
        check(!done, "search in progress");
        true_code    = 11;
        low_samples  = 0;
        high_samples = 0;
        pulse_start();
        wait_done(cycles);
        check(code == 4'd11, $sformatf("restart finds 11, got %0d", code));
        check(low_samples == 5 && high_samples == 5, "restart runs 10 samples");

        // RESET DURING A SEARCH
        true_code = 4;
        pulse_start();
        wait_cycles(SEARCH_CYCLES / 3);
        @(negedge clk) rst_n = 1'b0;
        #1;
        check(code == 4'd8 && !done && !force_hi && !sample && !out_of_range, "asynchronous reset");
        @(negedge clk) rst_n = 1'b1;
        run_search(4);

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "trim_search_tb failed");
        $finish;
    end

endmodule
