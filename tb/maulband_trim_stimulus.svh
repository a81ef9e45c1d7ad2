// ============================================================================
// maulband_trim_stimulus.svh    Shared set-up of the trim logic testbenches
// ============================================================================

// Included inside a testbench module after it has declared clk, clock_on
// and the logic's inputs, each with the starting value that bench needs.

    localparam realtime CLOCK_PERIOD = 50.0;

    logic       cmp;
    logic [3:0] code;
    logic       done;
    logic       range_low;
    logic       range_high;

    maulband_trim dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .test       (test),
        .start      (start),
        .code_in    (code_in),
        .load       (load),
        .cmp        (cmp),
        .code       (code),
        .done       (done),
        .range_low  (range_low),
        .range_high (range_high)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // A stopped clock parks low. A clock that has never run keeps its
    // unknown value, which the reset testbench relies on.
    always begin
        #(CLOCK_PERIOD / 2);
        if (clock_on)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
        else if (clk === 1'b1)
            clk = 1'b0;
    end
