// ============================================================================
// maulband_trim_reset_tb.sv    Unknown outputs after reset of the trim logic
// ============================================================================

`timescale 1ns / 1ps

module maulband_trim_reset_tb;

    logic       clk;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       test;
    logic       start;
    logic       load;
    logic [3:0] code_in;

    `include "maulband_trim_stimulus.svh"

    // ------------------------------------------------------------------------
    // Unknown output monitor
    // ------------------------------------------------------------------------

    logic [6:0] outputs;
    logic [6:0] unknown_seen = '0;
    logic       watching     = 1'b0;

    assign outputs = {code, done, range_low, range_high};

    always #1
        if (watching)
            for (int i = 0; i < 7; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown_seen[i] = 1'b1;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Every input, clk included, starts unknown. Reset is asserted with the
    // clock still unknown, then the clock runs through reset. After release
    // the control inputs go idle, while code_in and cmp stay unknown because
    // they are legal to leave floating outside a load or a search.
    initial begin
        int unknown_outputs;

        #20;
        rst_n = 1'b0;
        #2;
        watching = 1'b1;

        #300;
        clock_on = 1'b1;
        #500;

        test  = 1'b0;
        start = 1'b0;
        load  = 1'b0;
        #113;
        rst_n = 1'b1;
        #(40 * CLOCK_PERIOD);

        watching = 1'b0;
        unknown_outputs = $countones(unknown_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
