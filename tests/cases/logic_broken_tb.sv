// ============================================================================
// logic_broken_tb.sv    Bench that does not compile
// ============================================================================

`timescale 1ns / 1ps

module logic_broken_tb;

    initial begin
        $display("failures = 0")
        $finish;
    end

endmodule
