// ============================================================================
// maulband_trim.sv    Trim code register and cut-off search
// ============================================================================

`timescale 1ns / 1ps

module maulband_trim #(
    parameter int SETTLE_CYCLES = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       start,
    input  logic [3:0] code_in,
    input  logic       load,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       range_low,
    output logic       range_high
);

    localparam logic [3:0] RESET_CODE = 4'd6;
    localparam logic [4:0] NO_CODE    = 5'd16;

    // The code is applied on one edge and cmp is taken into the first
    // synchroniser stage SETTLE_CYCLES edges later, then decided two edges
    // after that. One trial therefore lasts SETTLE_CYCLES + 2 cycles
    // (400 ns at 20 MHz), and cmp must be valid 300 ns after the code moves.
    localparam int DECIDE_COUNT = SETTLE_CYCLES + 1;
    localparam int TIMER_WIDTH  = $clog2(DECIDE_COUNT + 1);

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    // Start is seen only after two flip-flops, so it must stay high for at
    // least two rising edges of clk and then low for two before the next.

    logic [1:0] cmp_sync;
    logic [1:0] test_sync;
    logic [2:0] start_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync   <= '0;
            test_sync  <= '0;
            start_sync <= '0;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            test_sync  <= {test_sync[0], test};
            start_sync <= {start_sync[1:0], start};
        end
    end

    logic below_reference;
    logic test_on;
    logic start_edge;

    assign below_reference = cmp_sync[1];
    assign test_on         = test_sync[1];
    assign start_edge      = start_sync[1] & ~start_sync[2];

    // ------------------------------------------------------------------------
    // Search step
    // ------------------------------------------------------------------------

    // The search starts at code 8 and halves its interval on every trial,
    // so each trial code sits at one place in the tree and the code alone
    // holds the state. From a trial with lowest set bit b the next trial is
    // the code less b/2 below the reference, or plus b/2 above it. An odd
    // code is the last trial and gives the code or the code plus one (16
    // for no code), except code 1, which below the reference tries code 0.
    // Code 0 gives 0 below the reference and 1 above it.

    logic                   busy;
    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             saved_code;

    logic [3:0] lowest_bit;
    logic [3:0] half_step;
    logic       last_trial;
    logic [4:0] result;
    logic [3:0] next_trial;

    assign lowest_bit = code & (~code + 4'd1);
    assign half_step  = lowest_bit >> 1;
    assign last_trial = (code == 4'd0) | (lowest_bit == 4'd1 && code != 4'd1) | (code == 4'd1 && !below_reference);

    always_comb begin
        if (below_reference)
            result = {1'b0, code};
        else
            result = {1'b0, code} + 5'd1;
    end

    always_comb begin
        if (code == 4'd1)
            next_trial = 4'd0;
        else if (below_reference)
            next_trial = code - half_step;
        else
            next_trial = code + half_step;
    end

    // ------------------------------------------------------------------------
    // Code register and sequencer
    // ------------------------------------------------------------------------

    // A start edge during a search only aborts it. The code held before the
    // search comes back, done stays low, and a further start edge is needed.
    logic abort;
    logic decide;

    assign abort  = busy & (~test_on | start_edge);
    assign decide = busy & (timer == TIMER_WIDTH'(DECIDE_COUNT));

    // Load is taken on every rising clk edge while it is high, so clk must
    // run while loading. Hold code_in steady and load high for at least two
    // rising edges of clk, because the first edge can come inside the setup
    // window. A load during a search is ignored, and a start edge outranks
    // a load on the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= RESET_CODE;
            saved_code <= RESET_CODE;
            busy       <= 1'b0;
            timer      <= '0;
            done       <= 1'b0;
            range_low  <= 1'b0;
            range_high <= 1'b0;
        end else if (abort) begin
            code <= saved_code;
            busy <= 1'b0;
        end else if (decide) begin
            timer <= '0;
            if (!last_trial) begin
                code <= next_trial;
            end else begin
                busy <= 1'b0;
                done <= 1'b1;
                if (result == NO_CODE) begin
                    code       <= 4'd15;
                    range_high <= 1'b1;
                end else begin
                    code      <= result[3:0];
                    range_low <= (result == 5'd0);
                end
            end
        end else if (busy) begin
            timer <= timer + 1'b1;
        end else if (start_edge && test_on) begin
            saved_code <= code;
            busy       <= 1'b1;
            timer      <= '0;
            code       <= 4'd8;
            done       <= 1'b0;
            range_low  <= 1'b0;
            range_high <= 1'b0;
        end else if (load) begin
            code <= code_in;
        end
    end

endmodule
