`timescale 1ns / 1ps

module ll_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
    // latch open while the clock is low, as in the kit cell
    logic enable_latched;

    always @(clock or enable)
        if (!clock)
            enable_latched = enable;

    assign gated = clock & enable_latched;
`endif

endmodule
