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
    output logic        busy,
    output logic        done,
    output logic [13:0] code,
    output logic        overflow,
    output logic        trip_raw,
    output logic        sdo
);

    typedef enum logic [2:0] {
        IDLE = 3'd0,
        PRE0 = 3'd1,
        DIS0 = 3'd2,
        PRE1 = 3'd3,
        DIS1 = 3'd4
    } phase_t;

    phase_t     phase;
    phase_t     phase_next;
    logic [1:0] trip_sync;
    logic       tripped;
    logic       controller_clock;
    logic       reset_n;

    // reset
    // copied through always_comb, which runs once at time zero after the flip-flops wait,
    // so a reset that is already low when simulation starts still clears them
    always_comb reset_n = rst_n;

    // clock select
    assign controller_clock = test_mode ? strobe : clk;

    // trip_lo synchroniser
    // cleared while precharging: sense is still below the lower level on the edge that
    // starts a precharge, and the stale bit would end the next discharge at once
    always_ff @(posedge controller_clock or negedge reset_n) begin
        if (!reset_n)
            trip_sync <= 2'b00;
        else if (!pchg_n)
            trip_sync <= 2'b00;
        else
            trip_sync <= {trip_sync[0], trip_lo};
    end

    assign tripped = trip_sync[1];

    // phase sequence
    always_comb begin
        phase_next = phase;
        case (phase)
            IDLE: if (test_mode && start) phase_next = PRE0;
            PRE0: phase_next = DIS0;
            DIS0: if (tripped) phase_next = PRE1;
            PRE1: phase_next = DIS1;
            DIS1: if (tripped) phase_next = IDLE;
            default: phase_next = IDLE;
        endcase
    end

    always_ff @(posedge controller_clock or negedge reset_n) begin
        if (!reset_n) begin
            phase  <= IDLE;
            pchg_n <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
        end else begin
            phase  <= phase_next;
            pchg_n <= (phase_next == DIS0) || (phase_next == DIS1);
            busy   <= phase_next != IDLE;
            done   <= (phase == DIS1) && (phase_next == IDLE);
        end
    end

    // core gate level
    // not registered, so a change made during pre1 reaches the core at once and vbias
    // has the whole precharge to settle
    assign sel = test_mode & test_sel;

    // tester pulse
    // gated with pchg_n: a precharge pulls trip_lo low before trip_hi, which would
    // otherwise give a second pulse
    assign trip_raw = trip_hi & ~trip_lo & pchg_n;

    // normal mode results, not built
    assign code     = '0;
    assign overflow = 1'b0;
    assign sdo      = 1'b0;

endmodule
