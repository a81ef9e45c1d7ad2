// ============================================================================
// logic_known_tb.sv    Two known figures among look-alike lines
// ============================================================================

`timescale 1ns / 1ps

module logic_known_tb;

    initial begin
        #10;
        $display("note: failures = 8");
        $display("failures_total = 9");
        $display("unknown_outputs = 5");
        $display("failures = 3   ");
        $finish;
    end

endmodule
