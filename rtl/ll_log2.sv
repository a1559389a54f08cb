`timescale 1ns / 1ps

module ll_log2 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] value,
    output logic        busy,
    output logic [9:0]  fraction
);

    localparam int WIDTH = 12;
    localparam int BITS  = 11;

    // multiplier bits 0 to WIDTH, then one clk to normalise the square
    localparam int NORMALISE_STEP = WIDTH + 1;

    logic [WIDTH-1:0]   x;
    logic [WIDTH:0]     partial;
    logic [BITS:0]      bits;
    logic [3:0]         step;
    logic               multiplier;
    logic [WIDTH:0]     multiplicand;
    logic [WIDTH+1:0]   sum;
    logic [WIDTH-1:0]   x_next;
    logic               normalise;
    logic               beat;

    // x holds the fraction of the number being squared, its leading one implied; bits collects
    // the log bits behind a marker one, and the run ends when the marker reaches the top
    assign busy      = !bits[BITS];
    assign normalise = step == 4'(NORMALISE_STEP);

    // serial squarer
    // one multiplier bit per step, least significant first, and partial is halved every step, which
    // truncates the product to the width of x. the multiplier bit is picked a step ahead so its
    // select stays off the adder's path. A step takes two clk (beat), so the adder is timed as a
    // two-cycle path
    assign multiplicand = {1'b1, x};
    assign sum          = (WIDTH + 2)'(partial) + (multiplier ? (WIDTH + 2)'(multiplicand) : '0);

    // partial holds half the square, in [0.5, 2); at one or above the log bit is one
    assign x_next = partial[WIDTH] ? partial[WIDTH-1:0] : {partial[WIDTH-2:0], 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x          <= '0;
            partial    <= '0;
            bits       <= (BITS + 1)'(1) << BITS;
            step       <= '0;
            multiplier <= 1'b0;
            beat       <= 1'b0;
        end else if (!busy) begin
            beat <= 1'b0;
            if (start) begin
                x          <= value[14 -: WIDTH];
                bits       <= (BITS + 1)'(1);
                multiplier <= value[15 - WIDTH];
            end
        end else if (!beat) begin
            beat <= 1'b1;
        end else if (normalise) begin
            beat       <= 1'b0;
            x          <= x_next;
            partial    <= '0;
            bits       <= {bits[BITS-1:0], partial[WIDTH]};
            step       <= '0;
            multiplier <= x_next[0];
        end else begin
            beat       <= 1'b0;
            partial    <= sum[WIDTH+1:1];
            step       <= step + 4'd1;
            multiplier <= step != 4'(WIDTH) && multiplicand[step + 4'd1];
        end
    end

    // rounding
    // every truncation in the squarer pulls the code low, so the two bits below the result
    // round it up unless both are zero
    assign fraction = 10'(bits[BITS-1:2]) + 10'(|bits[1:0]);

endmodule
