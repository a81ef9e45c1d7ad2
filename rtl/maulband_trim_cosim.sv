// ============================================================================
// maulband_trim_cosim.sv    Trim logic wrapped for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen reorders the ports of the top module, so the logic is reached
// through one input vector and one output vector. The d_cosim port lists
// run from the most significant bit down, so the first node of each list
// is bit 9 of din and bit 6 of dout.
//
//   din   d_cosim   signal        dout   d_cosim   signal
//   9     in 0      clk           6      out 0     code[3]
//   8     in 1      rst_n         5      out 1     code[2]
//   7     in 2      test          4      out 2     code[1]
//   6     in 3      start         3      out 3     code[0]
//   5     in 4      load          2      out 4     done
//   4     in 5      code_in[3]    1      out 5     range_low
//   3     in 6      code_in[2]    0      out 6     range_high
//   2     in 7      code_in[1]
//   1     in 8      code_in[0]
//   0     in 9      cmp

module maulband_trim_cosim (
    input  logic [9:0] din,
    output logic [6:0] dout
);

    maulband_trim trim (
        .clk        (din[9]),
        .rst_n      (din[8]),
        .test       (din[7]),
        .start      (din[6]),
        .load       (din[5]),
        .code_in    (din[4:1]),
        .cmp        (din[0]),
        .code       (dout[6:3]),
        .done       (dout[2]),
        .range_low  (dout[1]),
        .range_high (dout[0])
    );

endmodule
