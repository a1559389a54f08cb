`timescale 1ns / 1ps

module log2_tb;

    localparam real CLK_NS          = 4.0;
    localparam int  TIMEOUT_CLK     = 1000;
    localparam int  COUNT_BITS      = 23;
    localparam int  OCTAVE_SAMPLES  = 2000;
    localparam int  HOLD_CLK        = 64;
    localparam real VALUE_LIMIT_LSB = 0.75;
    localparam real COUNT_LIMIT_LSB = 1.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] value = 16'h8000;
    wire         busy;
    wire  [9:0]  fraction;

    int  clocks_max = 0;
    bit  timed_out = 1'b0;

    ll_log2 dut (.clk(clk), .rst_n(rst_n), .start(start), .value(value), .busy(busy), .fraction(fraction));

    always #(CLK_NS / 2) clk = ~clk;

    task automatic check(input bit ok, input string what);
        $display("check %s %s", what, ok ? "pass" : "fail");
    endtask

    function automatic real log2_lsb(input real x);
        return 512.0 * $ln(x) / $ln(2.0);
    endfunction

    // one run
    // inputs change on the falling edge, so the block samples them half a period later
    task automatic convert(input logic [15:0] normalised, output logic [9:0] result);
        int clocks;
        @(negedge clk);
        value = normalised;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        clocks = 1;
        while (busy !== 1'b0 && clocks < TIMEOUT_CLK) begin
            @(negedge clk);
            clocks++;
        end
        if (clocks >= TIMEOUT_CLK)
            timed_out = 1'b1;
        if (clocks > clocks_max)
            clocks_max = clocks;
        result = fraction;
    endtask

    // caller's normaliser
    task automatic normalise(input logic [COUNT_BITS-1:0] count, output logic [15:0] normalised,
                             output int exponent);
        logic [COUNT_BITS-1:0] shifted = count;
        int shifts = 0;
        while (!shifted[COUNT_BITS-1]) begin
            shifted = shifted << 1;
            shifts++;
        end
        normalised = shifted[COUNT_BITS-1 -: 16];
        exponent = COUNT_BITS - 1 - shifts;
    endtask

    task automatic check_count(input logic [COUNT_BITS-1:0] count, inout real worst, inout bit ok);
        logic [15:0] normalised;
        logic [9:0]  result;
        int          exponent;
        real         error;
        normalise(count, normalised, exponent);
        convert(normalised, result);
        error = exponent * 512.0 + result - log2_lsb(count);
        if (error < 0.0)
            error = -error;
        if ($isunknown(result) || error > COUNT_LIMIT_LSB)
            ok = 1'b0;
        if (error > worst)
            worst = error;
    endtask

    initial begin
        logic [9:0] result;
        logic [9:0] held;
        real        error;
        real        worst;
        bit         ok;
        int unsigned seed;

        // reset
        repeat (3) @(negedge clk);
        ok = busy === 1'b0 && !$isunknown(fraction);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        ok &= busy === 1'b0 && !$isunknown(fraction);
        check(ok, "log2_reset");

        // every normalised value
        ok = 1'b1;
        worst = 0.0;
        for (int v = 32768; v < 65536; v++) begin
            convert(16'(v), result);
            error = real'(result) - log2_lsb(v / 32768.0);
            if (error < 0.0)
                error = -error;
            if ($isunknown(result) || error > VALUE_LIMIT_LSB)
                ok = 1'b0;
            if (error > worst)
                worst = error;
        end
        check(ok && !timed_out, "log2_values");
        $display("log2_error_lsb = %.4f", worst);

        // counts over every octave
        // all counts below 4096, then each octave's ends and a fixed pseudo-random spread
        ok = 1'b1;
        worst = 0.0;
        seed = 32'd1;
        for (int count = 1; count < 4096; count++)
            check_count(COUNT_BITS'(count), worst, ok);
        for (int octave = 12; octave < COUNT_BITS; octave++) begin
            check_count(COUNT_BITS'(1) << octave, worst, ok);
            check_count((COUNT_BITS'(2) << octave) - 1'b1, worst, ok);
            for (int i = 0; i < OCTAVE_SAMPLES; i++) begin
                seed = seed * 32'd1664525 + 32'd1013904223;
                check_count((COUNT_BITS'(1) << octave) | (COUNT_BITS'(seed >> 8) & ((COUNT_BITS'(1) << octave) - 1'b1)),
                            worst, ok);
            end
        end
        check(ok && !timed_out, "log2_counts");
        $display("log2_count_error_lsb = %.4f", worst);

        // hold without start
        // the value moves after busy falls, as the caller is then free to change it
        convert(16'hb505, held);
        ok = 1'b1;
        for (int i = 0; i < HOLD_CLK; i++) begin
            @(negedge clk);
            value = 16'h8000 | 16'(i * 977);
            ok &= busy === 1'b0 && fraction === held;
        end
        check(ok && !timed_out, "log2_hold");

        $display("log2_clocks = %0d", clocks_max);
        $display("end of test log2");
        $finish;
    end

endmodule
