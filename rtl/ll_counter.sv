`timescale 1ns / 1ps

module ll_counter #(
    parameter int BITS        = 23,
    parameter int LOW_BITS    = 6,
    parameter int MIDDLE_BITS = 14
) (
    input  logic            clock,
    input  logic            reset_n,
    input  logic            run,
    input  logic            clear,
    input  logic            shift,
    input  logic            shift_in,
    output logic [BITS-1:0] value
);

    logic [LOW_BITS+1:0] clocks;
    logic                load;

    // bit k of the low bits is clocked through its own gate from bit k-1's clock, enabled by bit
    // k-1, so it is clocked only on a carry. The middle bits count on a gate from bit 0's clock,
    // enabled when the low bits are all ones, which keeps them two gates from the root, and the
    // upper bits on a gate from theirs, so that no incrementer is longer than nine bits. A clear or
    // a shift opens every gate
    assign load = clear || shift;

    ll_clock_gate first_gate (.clock(clock), .enable(run || load), .gated(clocks[0]));

    for (genvar k = 1; k < LOW_BITS; k++) begin : carry
        ll_clock_gate gate (.clock(clocks[k-1]), .enable(value[k-1] || load), .gated(clocks[k]));
    end

    ll_clock_gate middle_gate (.clock(clocks[0]), .enable((&value[LOW_BITS-1:0]) || load), .gated(clocks[LOW_BITS]));
    ll_clock_gate upper_gate (.clock(clocks[LOW_BITS]), .enable((&value[MIDDLE_BITS-1:LOW_BITS]) || load),
                              .gated(clocks[LOW_BITS+1]));

    // low bits
    for (genvar k = 0; k < LOW_BITS; k++) begin : low
        always_ff @(posedge clocks[k] or negedge reset_n)
            if (!reset_n)
                value[k] <= 1'b0;
            else if (clear)
                value[k] <= 1'b0;
            else if (shift)
                value[k] <= k == 0 ? shift_in : value[(k == 0 ? 0 : k - 1)];
            else
                value[k] <= !value[k];
    end

    // middle bits
    always_ff @(posedge clocks[LOW_BITS] or negedge reset_n)
        if (!reset_n)
            value[MIDDLE_BITS-1:LOW_BITS] <= '0;
        else if (clear)
            value[MIDDLE_BITS-1:LOW_BITS] <= '0;
        else if (shift)
            value[MIDDLE_BITS-1:LOW_BITS] <= value[MIDDLE_BITS-2:LOW_BITS-1];
        else
            value[MIDDLE_BITS-1:LOW_BITS] <= value[MIDDLE_BITS-1:LOW_BITS] + 1'b1;

    // upper bits
    always_ff @(posedge clocks[LOW_BITS+1] or negedge reset_n)
        if (!reset_n)
            value[BITS-1:MIDDLE_BITS] <= '0;
        else if (clear)
            value[BITS-1:MIDDLE_BITS] <= '0;
        else if (shift)
            value[BITS-1:MIDDLE_BITS] <= value[BITS-2:MIDDLE_BITS-1];
        else
            value[BITS-1:MIDDLE_BITS] <= value[BITS-1:MIDDLE_BITS] + 1'b1;

endmodule
