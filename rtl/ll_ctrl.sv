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
    localparam int CASCADE_BITS     = 6;
    localparam int MIDDLE_BITS      = 14;
    localparam int PRECHARGE_BIT    = 12;
    localparam int RECHARGE_BIT     = 8;
    localparam int TIMEOUT_BIT      = 22;
    localparam int REPEAT_COUNT     = 1024;
    localparam int REPEAT_OCTAVES   = 6;
    localparam int TAPS             = 56;
    localparam int TAP_BITS         = $clog2(TAPS + 1);
    localparam int FRACTION_BITS    = 9;
    localparam int CODE_BITS        = 16;

    // line measurement: six trials, one every eight clk from clk 16 of the first precharge
    localparam int PROBE_CLOCK      = 16;

    // phase encoding: bit 2 is the gate level and drives sel, bits 1 and 0 high mark a discharge
    typedef enum logic [2:0] {
        IDLE   = 3'b000,
        PRE0   = 3'b001,
        DIS0   = 3'b011,
        PRE1   = 3'b101,
        DIS1   = 3'b111,
        ENCODE = 3'b010
    } phase_t;

    typedef enum logic [1:0] {
        NORMALISE = 2'd0,
        CONVERT   = 2'd1,
        WRITE     = 2'd2,
        ENCODED   = 2'd3
    } encode_t;

    phase_t                        phase;
    phase_t                        phase_next;
    encode_t                       encode_step;
    logic                          reset_n;
    logic                          clock_held;
    logic                          strobe_held;
    logic                          awake;
    logic                          root_clock;
    logic                          sequence_clock;
    logic                          sequence_enable;
    logic                          idle;
    logic                          released;
    logic [1:0]                    window_sync;
    logic                          lower_sync;
    logic                          opened;
    logic                          window_open;
    logic                          closing;
    logic                          confirming;
    logic [COUNT_BITS-1:0]         count;
    logic [COUNT_BITS-1:0]         timer;
    logic [4:0]                    exponent;
    logic [2:0]                    octaves;
    logic [6:0]                    discharges;
    logic [6:0]                    discharges_next;
    logic                          probe;
    logic                          line_sample;
    logic [TAP_BITS-1:0]           period_taps;
    logic [TAP_BITS-1:0]           tap_select;
    logic [TAPS:0]                 taps;
    logic                          line_in;
    logic                          line_out;
    logic signed [CODE_BITS-1:0]   code0;
    logic signed [CODE_BITS-1:0]   phase_code;
    logic [9:0]                    fraction;
    logic                          log2_start;
    logic                          log2_busy;
    logic                          window;
    logic                          counting;
    logic                          count_full;
    logic                          count_clear;
    logic                          timer_full;
    logic                          timer_run;
    logic                          timer_clear;
    logic                          discharging;
    logic                          precharging;
    logic                          discharge_end;
    logic                          last_repeat;
    logic                          octave_full;
    logic                          phase_end;
    logic                          timed_out;
    logic                          precharge_end;
    logic                          recharge_end;
    logic                          weighing;
    logic                          second_in_timer;
    logic                          count_run;
    logic                          count_shift;
    logic                          count_in;
    logic                          encoding;
    logic                          normalising;
    logic                          shifting;
    logic                          measuring;
    logic                          trial_launch;
    logic                          trial_sample;
    logic                          trial_decide;
    logic [2:0]                    trial_bit;
    logic [TAP_BITS-1:0]           trial_passed;
    logic [5:0]                    dither_step;
    logic [TAP_BITS:0]             dither_sum;

    // reset
    // copied through always_comb, which runs once at time zero after the flip-flops wait,
    // so a reset that is already low when simulation starts still clears them
    always_comb reset_n = rst_n;

    // clocks
    // each clock is held high by an or gate while it is not in use, clk between conversions and in
    // test mode, strobe outside test mode, and the and of the two clocks the controller; nothing
    // else sees clk toggle between conversions, because a kit clock gate whose clock runs costs
    // 4 uW by itself. awake changes only in clk's high phase (start within 1 ns of the rising
    // edge, the rest from flip-flops), so the or cannot cut a pulse
    assign awake = start | busy | done;

`ifdef SYNTHESIS
    sg13g2_or2_1 clock_hold (.A(clk), .B(!awake || test_mode), .X(clock_held));
    sg13g2_or2_1 strobe_hold (.A(strobe), .B(!test_mode), .X(strobe_held));
    sg13g2_and2_1 clock_join (.A(clock_held), .B(strobe_held), .X(root_clock));
`else
    assign clock_held  = clk | !awake | test_mode;
    assign strobe_held = strobe | !test_mode;
    assign root_clock  = clock_held & strobe_held;
`endif

    // the encoder and the code share the sequence's gate, which runs on every clk of the encoding
    ll_clock_gate sequence_gate (.clock(root_clock), .enable(sequence_enable), .gated(sequence_clock));

    // synchroniser
    // the count runs on the window, trip_hi and not trip_lo, in which each trip changes one input
    // of the and, so it cannot glitch. Its two flip-flops are the only ones clocked at the full rate
    // for the whole of a conversion, so they take the root clock without a gate
    assign window = trip_hi & ~trip_lo;

    always_ff @(posedge root_clock or negedge reset_n)
        if (!reset_n)
            window_sync <= 2'b00;
        else
            window_sync <= {released && window_sync[0], released && window};

    // phase conditions
    assign discharging   = phase[1] & phase[0];
    assign precharging   = !phase[1] & phase[0];
    assign counting      = discharging && released && window_sync[1] && !count_full;
    // in test mode the second discharge counts in the timer, which is idle there, so the first count
    // stays in the count for the shift-out
    assign second_in_timer = test_mode && phase[2];
    assign count_run     = counting && !second_in_timer;
    // the ends of the count and of the timer test a few upper bits only, because the upper bits are
    // clocked three gates from the root and reach the gates' enables late
    assign count_full    = second_in_timer ? &timer[COUNT_BITS-1:COUNT_BITS-3] : &count[COUNT_BITS-1:COUNT_BITS-3];
    assign timer_full    = timer[TIMEOUT_BIT];
    // end of a discharge
    // trip_lo is read only when the synchronised window closes, by which time it has stood for two
    // clk; a window that closed with trip_lo low (a pulse on trip_hi) is taken as not yet open, and
    // the count goes on when it opens again. A tester may strobe only after the lower trip, so test
    // mode reads trip_lo on every strobe
    assign window_open   = discharging && released && window_sync[1] && !opened;
    assign closing       = discharging && released && opened && !window_sync[1] && !confirming && !test_mode;
    assign discharge_end = discharging && released && lower_sync && (confirming || test_mode);
    // an octave of repeats is complete when discharges holds 2^octaves - 1
    assign octave_full   = discharges == 7'((8'd1 << octaves) - 8'd1);
    assign last_repeat   = test_mode || (octave_full
                                         && (count >= COUNT_BITS'(REPEAT_COUNT) || octaves == 3'(REPEAT_OCTAVES)));
    assign phase_end     = discharge_end && last_repeat;
    assign timed_out     = discharging && !test_mode && (count_full || (released && timer_full));
    assign precharge_end = precharging && (test_mode || (timer[PRECHARGE_BIT] && encode_step == ENCODED));
    assign recharge_end  = discharging && !released && timer[RECHARGE_BIT];
    // the dither's tap is weighed in six clk from the recharge's middle, while the line is empty
    assign weighing      = discharging && !released && timer[RECHARGE_BIT-1:3] == 5'b10000 && timer[2:0] < 3'd6;
    assign encoding      = !test_mode && (phase == PRE1 || phase == ENCODE) && encode_step != ENCODED;
    assign normalising   = encoding && encode_step == NORMALISE && !count[COUNT_BITS-1] && exponent != 5'd0;
    assign shifting      = test_mode && idle && !start;
    assign log2_start    = encoding && encode_step == NORMALISE && !normalising;

    // line measurement trials
    assign measuring     = !test_mode && phase == PRE0 && timer[PRECHARGE_BIT-1:6] == '0 && timer[5:4] != 2'b00;
    assign trial_launch  = measuring && timer[2:0] == 3'd0;
    assign trial_sample  = measuring && timer[2:0] == 3'd1;
    assign trial_decide  = measuring && timer[2:0] == 3'd2;
    assign trial_bit     = 3'd7 - timer[5:3];
    assign trial_passed  = line_sample ? tap_select : period_taps;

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
            ENCODE: if (encode_step == ENCODED) phase_next = IDLE;
            default: phase_next = IDLE;
        endcase
    end

    // the sequence is clocked only on the edges where it changes: it sleeps through the
    // precharge and recharge timers and each discharge
    assign sequence_enable = test_mode
                             || (idle && (start || done))
                             || measuring || precharge_end || weighing || recharge_end || window_open || closing || confirming
                             || timed_out
                             || encoding || (phase == ENCODE && encode_step == ENCODED);

    // sequence, repeats and line measurement
    assign discharges_next = (idle || precharge_end || phase_end) ? 7'd0 : discharges + 7'(discharge_end);

    always_ff @(posedge sequence_clock or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= IDLE;
            idle        <= 1'b1;
            done        <= 1'b0;
            released    <= 1'b0;
            opened      <= 1'b0;
            confirming  <= 1'b0;
            lower_sync  <= 1'b0;
            octaves     <= '0;
            discharges  <= '0;
            encode_step <= ENCODED;
            probe       <= 1'b0;
            line_sample <= 1'b0;
            period_taps <= '0;
            tap_select  <= '0;
            exponent    <= '0;
            code0       <= '0;
            overflow    <= 1'b0;
        end else begin
            phase <= phase_next;
            idle  <= phase_next == IDLE;
            done  <= !idle && phase_next == IDLE;

            if (phase_next != DIS0 && phase_next != DIS1)
                released <= 1'b0;
            else if (precharge_end || recharge_end)
                released <= 1'b1;
            else if (discharge_end)
                released <= 1'b0;

            opened     <= (phase_next == DIS0 || phase_next == DIS1) && released && !discharge_end
                          && !(confirming && !lower_sync) && (opened || window_open);
            confirming <= closing;
            lower_sync <= (test_mode ? released : closing) && trip_lo;

            discharges <= discharges_next;
            if (idle || precharge_end)
                octaves <= '0;
            else if (discharge_end && !phase_end && octave_full)
                octaves <= octaves + 3'd1;

            // one trial a bit, most significant first: an edge is launched into the line and the
            // selected tap sampled one clk later; a sample that resolves late moves the result by one tap
            probe <= trial_launch;
            if (trial_sample)
                line_sample <= line_out;
            if (idle && start)
                period_taps <= '0;
            else if (trial_decide)
                period_taps <= trial_passed;

            // the tap changes only while the line is empty, never at a release: the first discharge of
            // a phase leaves from tap 0, each repeat from the tap set halfway through its recharge
            if (idle)
                tap_select <= TAP_BITS'(1 << (TAP_BITS - 1));
            else if (trial_decide)
                tap_select <= trial_bit == 3'd0 ? '0 : trial_passed | TAP_BITS'(1 << (trial_bit - 3'd1));
            else if (phase_end)
                tap_select <= '0;
            else if (weighing)
                tap_select <= dither_sum[TAP_BITS:1];

            // encoding of each phase's count, in the precharge after it and in encode
            if (phase_end && !test_mode)
                encode_step <= NORMALISE;
            else if (log2_start)
                encode_step <= CONVERT;
            else if (encode_step == CONVERT && !log2_busy)
                encode_step <= WRITE;
            else if (encode_step == WRITE || idle)
                encode_step <= ENCODED;

            if (phase_end || (idle && start))
                exponent <= 5'(COUNT_BITS - 1);
            else if (normalising)
                exponent <= exponent - 5'd1;

            if (encode_step == WRITE)
                code0 <= phase == PRE1 ? phase_code : code0 - phase_code;

            if (idle && start)
                overflow <= 1'b0;
            else if (discharging && (count_full || (!test_mode && released && timer_full)))
                overflow <= 1'b1;
        end
    end

    assign busy = !idle;

    assign sdo = test_mode & count[COUNT_BITS-1];

    // output code
    // a reading below zero (tB longer than t0) cannot come from a working core, so it is held at zero
    always_ff @(posedge sequence_clock or negedge reset_n) begin
        if (!reset_n)
            code <= '0;
        else if (timed_out)
            code <= '1;
        else if (phase == ENCODE && encode_step == ENCODED)
            code <= code0[CODE_BITS-1] ? '0 : code0[13:0];
    end

    // count
    // the count is normalised in place for its code, and in test mode it shifts out on sdo with the
    // timer behind it
    assign count_clear = (idle && start) || (precharge_end && phase == PRE1 && !test_mode);
    // the whole normalise step shifts, so that the count's gates and multiplexers see only the
    // sequence; the shift on the step's last clk, after the leading one has reached the top,
    // leaves the count unused, because the encoder takes its value on that edge
    assign count_shift = (encoding && encode_step == NORMALISE) || shifting;
    assign count_in    = shifting && timer[COUNT_BITS-1];

    ll_counter #(.BITS(COUNT_BITS), .LOW_BITS(CASCADE_BITS), .MIDDLE_BITS(MIDDLE_BITS)) count_register (
        .clock(root_clock),
        .reset_n(reset_n),
        .run(count_run),
        .clear(count_clear),
        .shift(count_shift),
        .shift_in(count_in),
        .value(count)
    );

    // timer
    // it runs through precharges, recharges and each discharge until the window opens, and restarts
    // at the start and at the end of each precharge and each discharge. In test mode it holds the
    // second count instead
    assign timer_run   = test_mode ? counting && second_in_timer : !idle && !counting && !timer_full;
    assign timer_clear = (idle && start) || (!test_mode && (precharge_end || discharge_end));

    ll_counter #(.BITS(COUNT_BITS), .LOW_BITS(CASCADE_BITS), .MIDDLE_BITS(MIDDLE_BITS)) timer_register (
        .clock(root_clock),
        .reset_n(reset_n),
        .run(timer_run),
        .clear(timer_clear),
        .shift(shifting),
        .shift_in(1'b0),
        .value(timer)
    );

    // log code of a phase: 512 (e - r) + f, with 2^r discharges
    ll_log2 log2 (
        .clk(sequence_clock),
        .rst_n(reset_n),
        .start(log2_start),
        .value(count[COUNT_BITS-1 -: 16]),
        .busy(log2_busy),
        .fraction(fraction)
    );

    assign phase_code = CODE_BITS'(signed'({1'b0, exponent} - {3'b000, octaves})) * 512 + CODE_BITS'(fraction);

    // release dither
    // the k-th discharge of a phase leaves from tap bitreverse(k) P / 64, so every power-of-two
    // run of repeats is spread evenly over one clk period. The product is formed by shift and add,
    // least significant bit first, in tap_select itself
    assign dither_step = {discharges[0], discharges[1], discharges[2], discharges[3], discharges[4], discharges[5]};
    assign dither_sum  = (timer[2:0] == 3'd0 ? '0 : {1'b0, tap_select}) + (dither_step[timer[2:0]] ? {1'b0, period_taps} : '0);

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
    assign sel = test_mode ? test_sel : phase[2];

    // core power-down
    // the core stays on through test mode, which the tester sets before it steps
    assign pd = idle && !test_mode;

    // tester pulse
    // gated with pchg_n: a precharge pulls trip_lo low before trip_hi, which would
    // otherwise give a second pulse
    assign trip_raw = trip_hi & ~trip_lo & pchg_n;

endmodule
