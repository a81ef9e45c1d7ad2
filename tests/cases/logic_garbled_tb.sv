// ============================================================================
// logic_garbled_tb.sv    Figure line with trailing words
// ============================================================================

`timescale 1ns / 1ps

module logic_garbled_tb;

    initial begin
        #10;
        $display("failures = 2 of 40");
        $finish;
    end

endmodule
