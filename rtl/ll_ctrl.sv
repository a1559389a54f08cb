`timescale 1ns / 1ps

module ll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test_mode,
    input  logic        strobe,
    input  logic        test_sel,
    input  logic        trip_hi,
    input  logic        trip_lo,
    output logic        pchg_n,
    output logic        sel,
    output logic        pd,
    output logic        busy,
    output logic        done,
    output logic [13:0] code,
    output logic        overflow,
    output logic        trip_raw,
    output logic        sdo
);

    localparam int COUNT_BITS       = 23;
    localparam int PRECHARGE_CLOCKS = 4096;
    localparam int RECHARGE_CLOCKS  = 256;
    localparam int REPEAT_COUNT     = 1024;
    localparam int REPEAT_OCTAVES   = 6;
    localparam int TAPS             = 56;
    localparam int TAP_BITS         = $clog2(TAPS + 1);
    localparam int FRACTION_BITS    = 9;
    localparam int CODE_BITS        = 15;

    // normaliser has shifted by then
    localparam int ENCODE_CLOCK     = 24;

    // line measurement, once the line has settled from idle
    localparam int PROBE_CLOCK      = 16;

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        PRE0   = 3'd1,
        DIS0   = 3'd2,
        PRE1   = 3'd3,
        DIS1   = 3'd4,
        ENCODE = 3'd5
    } phase_t;

    // the tap count takes two clk: the ones of each group of seven taps, then their sum
    localparam int GROUP_TAPS       = 7;
    localparam int GROUPS           = TAPS / GROUP_TAPS;

    function automatic logic [2:0] group_ones(input logic [GROUP_TAPS-1:0] bits);
        group_ones = '0;
        for (int i = 0; i < GROUP_TAPS; i++)
            group_ones = group_ones + 3'(bits[i]);
    endfunction

    function automatic logic [TAP_BITS-1:0] group_sum(input logic [3*GROUPS-1:0] counts);
        group_sum = '0;
        for (int g = 0; g < GROUPS; g++)
            group_sum = group_sum + TAP_BITS'(counts[3*g +: 3]);
    endfunction

    phase_t                     phase;
    phase_t                     phase_next;
    logic                       controller_clock;
    logic                       reset_n;
    logic                       released;
    logic [1:0]                 hi_sync;
    logic [1:0]                 lo_sync;
    logic                       upper;
    logic                       lower;
    logic [COUNT_BITS-1:0]      count;
    logic [COUNT_BITS-1:0]      held;
    logic [4:0]                 exponent;
    logic [COUNT_BITS-1:0]      timer;
    logic [7:0]                 recharge_timer;
    logic [2:0]                 octaves;
    logic [6:0]                 discharges;
    logic                       sel_normal;
    logic                       probe;
    logic [TAPS:1]              tap_sample;
    logic [3*GROUPS-1:0]        group_counts;
    logic                       count_full;
    logic                       timer_full;
    logic signed [CODE_BITS:0]  difference_held;
    logic [TAP_BITS-1:0]        period_taps;
    logic [TAP_BITS-1:0]        tap_select;
    logic [TAPS:0]              taps;
    logic                       line_in;
    logic                       line_out;
    logic [FRACTION_BITS-1:0]   fraction;
    logic signed [CODE_BITS-1:0] phase_code_now;
    logic signed [CODE_BITS-1:0] code0;
    logic signed [CODE_BITS-1:0] code_b;
    logic signed [CODE_BITS:0]  difference;
    logic                       discharging;
    logic                       precharging;
    logic                       discharge_end;
    logic                       last_repeat;
    logic                       phase_end;
    logic                       timed_out;
    logic                       precharge_end;
    logic                       recharge_end;
    logic                       encode_end;
    logic                       normalising;
    logic [5:0]                 dither_step;
    logic [TAP_BITS+5:0]        dither_product;
    logic                       idle;

    // reset
    // copied through always_comb, which runs once at time zero after the flip-flops wait,
    // so a reset that is already low when simulation starts still clears them
    always_comb reset_n = rst_n;

    // clock select
    assign controller_clock = test_mode ? strobe : clk;

    // trip synchronisers
    // both cleared while precharging: sense is still below the lower level on the edge that
    // starts a precharge, and the stale bit would end the next discharge at once
    always_ff @(posedge controller_clock or negedge reset_n) begin
        if (!reset_n) begin
            hi_sync <= 2'b00;
            lo_sync <= 2'b00;
        end else if (!released) begin
            hi_sync <= 2'b00;
            lo_sync <= 2'b00;
        end else begin
            hi_sync <= {hi_sync[0], trip_hi};
            lo_sync <= {lo_sync[0], trip_lo};
        end
    end

    assign upper = hi_sync[1];
    assign lower = lo_sync[1];

    // phase conditions
    assign discharging   = (phase == DIS0) || (phase == DIS1);
    assign precharging   = (phase == PRE0) || (phase == PRE1);
    assign discharge_end = discharging && released && lower;
    assign last_repeat   = test_mode || ((discharges + 7'd1 == 7'd1 << octaves)
                                         && (count >= COUNT_BITS'(REPEAT_COUNT) || octaves == 3'(REPEAT_OCTAVES)));
    assign phase_end     = discharge_end && last_repeat;
    assign timed_out     = discharging && !test_mode && (count_full || timer_full);
    assign precharge_end = precharging && (test_mode || timer == COUNT_BITS'(PRECHARGE_CLOCKS - 1));
    assign recharge_end  = discharging && !released && recharge_timer == 8'(RECHARGE_CLOCKS - 1);
    assign encode_end    = (phase == ENCODE) && timer == COUNT_BITS'(ENCODE_CLOCK + 2);

    // phase sequence
    always_comb begin
        phase_next = phase;
        case (phase)
            IDLE:   if (start) phase_next = PRE0;
            PRE0:   if (precharge_end) phase_next = DIS0;
            DIS0:   if (timed_out) phase_next = IDLE;
                    else if (phase_end) phase_next = PRE1;
            PRE1:   if (precharge_end) phase_next = DIS1;
            DIS1:   if (timed_out) phase_next = IDLE;
                    else if (phase_end && test_mode) phase_next = IDLE;
                    else if (phase_end) phase_next = ENCODE;
            ENCODE: if (encode_end) phase_next = IDLE;
            default: phase_next = IDLE;
        endcase
    end

    // sequence, repeats and line measurement
    always_ff @(posedge controller_clock or negedge reset_n) begin
        if (!reset_n) begin
            phase          <= IDLE;
            idle           <= 1'b1;
            busy           <= 1'b0;
            done           <= 1'b0;
            sel_normal     <= 1'b0;
            released       <= 1'b0;
            timer          <= '0;
            recharge_timer <= '0;
            octaves        <= '0;
            discharges     <= '0;
            probe          <= 1'b0;
            tap_sample     <= '0;
            group_counts   <= '0;
            period_taps    <= '0;
            tap_select     <= '0;
        end else begin
            phase      <= phase_next;
            idle       <= phase_next == IDLE;
            busy       <= phase_next != IDLE;
            done       <= (phase != IDLE) && (phase_next == IDLE);
            sel_normal <= (phase_next == PRE1) || (phase_next == DIS1);

            if ((phase_next != DIS0) && (phase_next != DIS1))
                released <= 1'b0;
            else if (precharge_end || recharge_end)
                released <= 1'b1;
            else if (discharge_end)
                released <= 1'b0;

            // the phase timer runs from the first release of a discharge phase through its repeats
            if (phase_next != phase)
                timer <= '0;
            else if (!test_mode && phase != IDLE)
                timer <= timer + 1'b1;

            if (released || !discharging)
                recharge_timer <= '0;
            else
                recharge_timer <= recharge_timer + 8'd1;

            if (phase == IDLE || precharge_end) begin
                octaves    <= '0;
                discharges <= '0;
            end else if (phase_end) begin
                discharges <= '0;
            end else if (discharge_end) begin
                discharges <= discharges + 7'd1;
                if (discharges + 7'd1 == 7'd1 << octaves)
                    octaves <= octaves + 3'd1;
            end

            // one tap sample, one clk after an edge is launched into the line; a sample bit
            // that resolves late moves the count by one tap, which only changes the dither step
            probe <= !test_mode && phase == PRE0 && timer == COUNT_BITS'(PROBE_CLOCK);
            if (!test_mode && phase == PRE0 && timer == COUNT_BITS'(PROBE_CLOCK + 1))
                tap_sample <= taps[TAPS:1];
            if (!test_mode && phase == PRE0 && timer == COUNT_BITS'(PROBE_CLOCK + 2))
                for (int g = 0; g < GROUPS; g++)
                    group_counts[3*g +: 3] <= group_ones(tap_sample[g*GROUP_TAPS+1 +: GROUP_TAPS]);
            if (!test_mode && phase == PRE0 && timer == COUNT_BITS'(PROBE_CLOCK + 3))
                period_taps <= group_sum(group_counts);

            if (!released)
                tap_select <= dither_product[TAP_BITS+5:6];
        end
    end

    // counter, raw shift register and codes
    // {held, count} is the shift register of test mode; held is normalised in place for the log code
    assign normalising = !test_mode && ((phase == PRE1) || (phase == ENCODE)) && !held[COUNT_BITS-1] && exponent != 5'd0;

    always_ff @(posedge controller_clock or negedge reset_n) begin
        if (!reset_n) begin
            count    <= '0;
            held     <= '0;
            exponent <= '0;
            code0    <= '0;
            code_b   <= '0;
            code     <= '0;
            overflow <= 1'b0;
            count_full      <= 1'b0;
            timer_full      <= 1'b0;
            difference_held <= '0;
        end else begin
            if (phase == IDLE) begin
                if (start) begin
                    count <= '0;
                    held  <= '0;
                end else if (test_mode) begin
                    {held, count} <= {held[COUNT_BITS-2:0], count, 1'b0};
                end
            end else if (phase_end) begin
                exponent <= 5'(COUNT_BITS - 1);
                if (phase == DIS0) begin
                    held  <= count;
                    count <= '0;
                end else if (!test_mode) begin
                    held <= count;
                end
            end else if (discharging && upper && !lower && !(&count)) begin
                count <= count + 1'b1;
            end else if (normalising) begin
                held     <= held << 1;
                exponent <= exponent - 5'd1;
            end

            if (!test_mode && timer == COUNT_BITS'(ENCODE_CLOCK)) begin
                if (phase == PRE1)
                    code0 <= phase_code_now;
                if (phase == ENCODE)
                    code_b <= phase_code_now;
            end

            // the ends of the counter and of the phase timer are registered, so their wide AND
            // gates leave the phase logic's path; overflow and a time-out follow one clk later
            count_full <= &count;
            timer_full <= &timer;

            if (phase == IDLE && start)
                overflow <= 1'b0;
            else if (discharging && (count_full || (!test_mode && timer_full)))
                overflow <= 1'b1;

            if (phase == ENCODE && timer == COUNT_BITS'(ENCODE_CLOCK + 1))
                difference_held <= difference;

            // a reading below zero (tB longer than t0) cannot come from a working core, so it
            // is held at zero
            if (timed_out)
                code <= '1;
            else if (encode_end)
                code <= difference_held[CODE_BITS] ? '0 : difference_held[13:0];
        end
    end

    // log code of a phase
    ll_log2_table table_lookup (
        .mantissa(held[COUNT_BITS-2 -: FRACTION_BITS]),
        .fraction(fraction)
    );

    assign phase_code_now = {6'(exponent) - 6'(octaves), fraction};
    assign difference     = (CODE_BITS + 1)'(code0) - (CODE_BITS + 1)'(code_b);

    // release dither
    // the k-th discharge of a phase leaves from tap bitreverse(k) P / 64, so every power-of-two
    // run of repeats is spread evenly over one clk period; the tap changes only while precharging
    assign dither_step    = {discharges[0], discharges[1], discharges[2], discharges[3], discharges[4], discharges[5]};
    assign dither_product = dither_step * period_taps;

    assign line_in = (released || probe) && !test_mode;

    ll_delay_line #(.TAPS(TAPS)) release_line (
        .line_in(line_in),
        .select(tap_select),
        .taps(taps),
        .line_out(line_out)
    );

    // core drive
    // the line delays only the release; a precharge starts on the clk edge
    assign pchg_n = test_mode ? released : (released && line_out);

    // core gate level
    // not registered in test mode, so a change made during pre1 reaches the core at once and
    // vbias has the whole precharge to settle
    assign sel = test_mode ? test_sel : sel_normal;

    // core power-down
    // the core stays on through test mode, which the tester sets before it steps
    assign pd = idle && !test_mode;

    // tester pulse
    // gated with pchg_n: a precharge pulls trip_lo low before trip_hi, which would
    // otherwise give a second pulse
    assign trip_raw = trip_hi & ~trip_lo & pchg_n;

    // raw counts
    // after the second discharge sdo shows bit 22 of count0; each strobe in idle then shifts by
    // one, so the tester reads count0 then countB, most significant bit first, 46 bits in all
    assign sdo = test_mode & held[COUNT_BITS-1];

endmodule
