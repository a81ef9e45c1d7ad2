// ============================================================================
// maulband_trim_tb.sv    Self-checking testbench of the trim logic
// ============================================================================

`timescale 1ns / 1ps

module maulband_trim_tb;

    localparam int      TRIAL_CYCLES  = 8;
    localparam int      SEARCH_CYCLES = 5 * TRIAL_CYCLES + 6;
    localparam realtime SHORT_DELAY   = 37.3;
    localparam realtime LONG_DELAY    = 287.1;

    logic       clk        = 1'b0;
    logic       clock_on   = 1'b1;
    logic       rst_n      = 1'b0;
    logic       test       = 1'b0;
    logic       start      = 1'b0;
    logic       load       = 1'b0;
    logic [3:0] code_in    = 4'd0;

    `include "maulband_trim_stimulus.svh"

    int failures = 0;

    // ------------------------------------------------------------------------
    // Filter and detector model
    // ------------------------------------------------------------------------

    // The filter output falls below the reference from code `threshold`
    // upwards, and cmp follows the code after detector_delay with no
    // relation to clk. A threshold of 16 is never reached.
    typedef enum int {FOLLOW, STUCK_LOW, STUCK_HIGH} detector_mode_t;

    int             threshold      = 16;
    realtime        detector_delay = SHORT_DELAY;
    detector_mode_t detector_mode  = FOLLOW;
    logic           model_cmp      = 1'b0;

    always @(code or threshold)
        model_cmp <= #(detector_delay) (int'(code) >= threshold);

    assign cmp = (detector_mode == STUCK_LOW)  ? 1'b0 :
                 (detector_mode == STUCK_HIGH) ? 1'b1 : model_cmp;

    // ------------------------------------------------------------------------
    // Code trace
    // ------------------------------------------------------------------------

    logic [3:0] trace_code [0:31];
    realtime    trace_time [0:31];
    int         trace_length = 0;
    logic       tracing      = 1'b0;

    always @(code)
        if (tracing && trace_length < 32) begin
            trace_code[trace_length] = code;
            trace_time[trace_length] = $realtime;
            trace_length++;
        end

    // ------------------------------------------------------------------------
    // Checks and stimulus
    // ------------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    task automatic check_outputs(input logic [3:0] expected_code,
                                 input logic       expected_done,
                                 input logic       expected_low,
                                 input logic       expected_high,
                                 input string      label);
        check(code === expected_code,
              $sformatf("%s: code %0d, expected %0d", label, code, expected_code));
        check(done === expected_done,
              $sformatf("%s: done %b, expected %b", label, done, expected_done));
        check(range_low === expected_low,
              $sformatf("%s: range_low %b, expected %b", label, range_low, expected_low));
        check(range_high === expected_high,
              $sformatf("%s: range_high %b, expected %b", label, range_high, expected_high));
    endtask

    // Inputs move 13 ns after a rising edge, away from the setup window.
    task automatic after_edges(input int count);
        repeat (count) @(posedge clk);
        #13;
    endtask

    // Load rule: code_in steady and load high for exactly two rising edges.
    task automatic load_code(input logic [3:0] value);
        after_edges(1);
        code_in = value;
        load    = 1'b1;
        after_edges(2);
        load    = 1'b0;
    endtask

    task automatic pulse_start();
        after_edges(1);
        start = 1'b1;
        after_edges(3);
        start = 1'b0;
    endtask

    task automatic pulse_reset();
        #7;
        rst_n = 1'b0;
        #1;
        check_outputs(4'd6, 1'b0, 1'b0, 1'b0, "during reset");
        #61;
        rst_n = 1'b1;
    endtask

    task automatic wait_for_done(output bit finished);
        finished = 1'b0;
        repeat (SEARCH_CYCLES) begin
            @(posedge clk);
            if (done === 1'b1) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    task automatic hold_check(input int          cycles,
                              input logic [3:0]  expected_code,
                              input logic        expected_done,
                              input string       label);
        bit moved = 1'b0;
        repeat (cycles) begin
            @(negedge clk);
            if (code !== expected_code || done !== expected_done)
                moved = 1'b1;
        end
        check(!moved, $sformatf("%s: outputs moved while idle", label));
    endtask

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------

    // Fills the expected code changes for a pre-search code other than 8,
    // which is what the trace records: each trial, then the result if it
    // differs from the last trial.
    task automatic expected_trace(input  int              limit,
                                  output logic [0:7][3:0] codes,
                                  output int              length);
        int low  = 0;
        int high = 16;
        int middle;
        int result;
        length = 0;
        while (low < high) begin
            middle = (low + high) / 2;
            codes[length++] = 4'(middle);
            if (middle >= limit)
                high = middle;
            else
                low = middle + 1;
        end
        result = (high == 16) ? 15 : high;
        if (4'(result) != codes[length - 1])
            codes[length++] = 4'(result);
    endtask

    task automatic run_search(input int limit, input string label);
        logic [0:7][3:0] codes;
        int              length;
        bit              finished;
        logic [3:0]      expected_code;

        expected_trace(limit, codes, length);
        expected_code = (limit > 15) ? 4'd15 : 4'(limit);

        trace_length = 0;
        tracing      = 1'b1;
        pulse_start();
        wait_for_done(finished);
        #1;
        tracing      = 1'b0;

        check(finished, $sformatf("%s: no done", label));
        check_outputs(expected_code, 1'b1, limit == 0, limit >= 16, label);

        check(trace_length == length,
              $sformatf("%s: %0d code changes, expected %0d", label, trace_length, length));
        for (int i = 0; i < length && i < trace_length; i++) begin
            check(trace_code[i] === codes[i],
                  $sformatf("%s: step %0d code %0d, expected %0d",
                            label, i, trace_code[i], codes[i]));
            if (i > 0)
                check(trace_time[i] - trace_time[i - 1] == TRIAL_CYCLES * CLOCK_PERIOD,
                      $sformatf("%s: step %0d after %0.1f ns, expected %0.1f ns", label, i,
                                trace_time[i] - trace_time[i - 1],
                                TRIAL_CYCLES * CLOCK_PERIOD));
        end

        hold_check(20, expected_code, 1'b1, label);
    endtask

    // Starts a search from a loaded code and returns two trials into it.
    task automatic begin_search(input logic [3:0] saved, input int limit);
        load_code(saved);
        threshold = limit;
        pulse_start();
        after_edges(2 * TRIAL_CYCLES);
    endtask

    // Pre-search code for the sweep, never 8, so every trial moves the code.
    function automatic logic [3:0] sweep_code(input int limit);
        logic [3:0] value = 4'((5 * limit + 3) % 16);
        return (value == 4'd8) ? 4'd9 : value;
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        bit finished;

        $timeformat(-9, 1, " ns", 0);

        // Reset and load
        #31;
        check_outputs(4'd6, 1'b0, 1'b0, 1'b0, "reset");
        rst_n = 1'b1;
        after_edges(3);
        check_outputs(4'd6, 1'b0, 1'b0, 1'b0, "after reset");

        load_code(4'd11);
        check(code === 4'd11, $sformatf("load 11 after reset: code %0d", code));
        load_code(4'd0);
        check(code === 4'd0, $sformatf("load 0: code %0d", code));
        load_code(4'd15);
        check(code === 4'd15, $sformatf("load 15: code %0d", code));

        // Load with clk stopped
        after_edges(1);
        clock_on = 1'b0;
        #200;
        code_in = 4'd3;
        load    = 1'b1;
        #500;
        load    = 1'b0;
        #100;
        clock_on = 1'b1;
        after_edges(4);
        check(code === 4'd15, $sformatf("load with clk stopped: code %0d", code));
        $display("note: load with clk stopped leaves code at %0d, as the load rule requires", code);

        // Start outside test mode
        threshold = 5;
        pulse_start();
        hold_check(SEARCH_CYCLES, 4'd15, 1'b0, "start with test low");

        // Threshold sweep
        test = 1'b1;
        after_edges(3);
        for (int pass = 0; pass < 2; pass++) begin
            detector_delay = (pass == 0) ? SHORT_DELAY : LONG_DELAY;
            for (int limit = 0; limit <= 16; limit++) begin
                load_code(sweep_code(limit));
                threshold = limit;
                after_edges(8);
                run_search(limit, $sformatf("threshold %0d, delay %0.1f ns",
                                            limit, detector_delay));
            end
        end
        detector_delay = SHORT_DELAY;

        // Comparator stuck
        load_code(4'd5);
        detector_mode = STUCK_LOW;
        run_search(16, "cmp stuck at 0");
        load_code(4'd5);
        detector_mode = STUCK_HIGH;
        run_search(0, "cmp stuck at 1");
        detector_mode = FOLLOW;

        // Test falls mid-search
        begin_search(4'd5, 9);
        test = 1'b0;
        after_edges(4);
        check_outputs(4'd5, 1'b0, 1'b0, 1'b0, "test falls mid-search");
        hold_check(SEARCH_CYCLES, 4'd5, 1'b0, "test falls mid-search");
        test = 1'b1;
        hold_check(SEARCH_CYCLES, 4'd5, 1'b0, "test returns without start");
        run_search(9, "search after test returns");

        // Second start edge mid-search aborts without restarting
        begin_search(4'd4, 13);
        pulse_start();
        after_edges(1);
        check_outputs(4'd4, 1'b0, 1'b0, 1'b0, "start mid-search");
        hold_check(SEARCH_CYCLES, 4'd4, 1'b0, "start mid-search");
        run_search(13, "search after aborting start");

        // Load mid-search is ignored
        load_code(4'd2);
        threshold = 7;
        trace_length = 0;
        tracing = 1'b1;
        pulse_start();
        after_edges(TRIAL_CYCLES + 3);
        code_in = 4'd14;
        load    = 1'b1;
        after_edges(3);
        load    = 1'b0;
        wait_for_done(finished);
        #1;
        tracing = 1'b0;
        check(finished, "load mid-search: no done");
        check_outputs(4'd7, 1'b1, 1'b0, 1'b0, "load mid-search");
        for (int i = 0; i < trace_length; i++)
            check(trace_code[i] !== 4'd14, "load mid-search reached the code register");

        // Reset mid-search
        begin_search(4'd12, 3);
        pulse_reset();
        after_edges(2);
        check_outputs(4'd6, 1'b0, 1'b0, 1'b0, "reset mid-search");
        hold_check(SEARCH_CYCLES, 4'd6, 1'b0, "after reset mid-search");

        // Load rule after that reset
        load_code(4'd10);
        check(code === 4'd10, $sformatf("load 10 after reset mid-search: code %0d", code));

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "testbench time-out");
    end

endmodule
