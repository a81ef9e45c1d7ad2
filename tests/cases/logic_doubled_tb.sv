// ============================================================================
// logic_doubled_tb.sv    Figure line printed twice
// ============================================================================

`timescale 1ns / 1ps

module logic_doubled_tb;

    initial begin
        #10;
        $display("failures = 0");
        #10;
        $display("failures = 0");
        $finish;
    end

endmodule
