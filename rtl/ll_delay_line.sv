`timescale 1ns / 1ps

module ll_delay_line #(
    parameter int TAPS = 56
) (
    input  logic                        line_in,
    input  logic [$clog2(TAPS + 1)-1:0] select,
    output logic [TAPS:0]               taps,
    output logic                        line_out
);

    logic [TAPS:1] delayed;

    assign taps = {delayed, line_in};

`ifdef SYNTHESIS
    // kit delay cells
    // kept by name, so that synthesis neither merges nor resizes the line
    for (genvar i = 1; i <= TAPS; i++) begin : stage
        (* keep *) sg13g2_dlygate4sd1_1 delay_cell (.A(taps[i-1]), .X(delayed[i]));
    end
`else
    // behavioural line
    // one cell's rising delay in ns, the typical corner's unless the testbench gives another (+tap_ns=...)
    real tap_ns;

    initial begin
        if (!$value$plusargs("tap_ns=%f", tap_ns))
            tap_ns = 0.138;
    end

    for (genvar i = 1; i <= TAPS; i++) begin : stage
        always @(taps[i-1]) delayed[i] <= #(tap_ns) taps[i-1];
    end
`endif

    // tap select
    logic [(1 << $bits(select))-1:0] padded;

    assign padded   = {{((1 << $bits(select)) - TAPS - 1){1'b0}}, taps};
    assign line_out = padded[select];

endmodule
