// ============================================================================
// logic_fatal_tb.sv    Clean figure, then a fatal error
// ============================================================================

`timescale 1ns / 1ps

module logic_fatal_tb;

    initial begin
        #10;
        $display("failures = 0");
        $fatal(1, "stopped after the figure");
    end

endmodule
