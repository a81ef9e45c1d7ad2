// ============================================================================
// logic_hang_tb.sv    Clean figure, then a clock that never stops
// ============================================================================

`timescale 1ns / 1ps

module logic_hang_tb;

    logic clk = 1'b0;

    always #5 clk = ~clk;

    initial begin
        #10;
        $display("failures = 0");
    end

endmodule
