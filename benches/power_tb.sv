`timescale 1ns / 1ps

module power_tb;

    localparam real CLK_NS      = 4.0;
    localparam real IDLE_NS     = 20000.0;
    localparam int  TIMEOUT_CLK = 1 << 24;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        test_mode = 1'b0;
    logic        strobe = 1'b0;
    logic        test_sel = 1'b0;
    wire         trip_hi;
    wire         trip_lo;
    wire         pchg_n;
    wire         sel;
    wire         pd;
    wire         busy;
    wire         done;
    wire  [13:0] code;
    wire         overflow;
    wire         trip_raw;
    wire         sdo;

    string params;
    string window;
    real   celsius;
    real   began;
    bit    dumping = 1'b0;
    int    releases = 0;

    ll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .test_mode(test_mode), .strobe(strobe),
        .test_sel(test_sel), .trip_hi(trip_hi), .trip_lo(trip_lo), .pchg_n(pchg_n), .sel(sel),
        .pd(pd), .busy(busy), .done(done), .code(code), .overflow(overflow), .trip_raw(trip_raw), .sdo(sdo)
    );

    ll_core_model core (.pchg_n(pchg_n), .sel(sel), .pd(pd), .trip_hi(trip_hi), .trip_lo(trip_lo));

    // the routed netlist's delays, so that its gated clocks race their data as in silicon
    string sdf;

    initial
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);

    always #(CLK_NS / 2) clk = ~clk;

    // releases of the core within the dumped window, for the core's refills
    always @(posedge pchg_n)
        if (dumping)
            releases++;

    // +window=idle dumps the controller's nets for IDLE_NS between conversions, +window=conversion
    // from the clk edge that takes start to the one that raises done
    initial begin
        if (!$value$plusargs("params=%s", params) || !$value$plusargs("window=%s", window)
            || !$value$plusargs("celsius=%f", celsius)) begin
            $display("power_tb: needs +params=FILE +window=idle|conversion +celsius=T");
            $finish;
        end
        core.load(params);
        core.celsius = celsius;

        // start during reset lets clk through to the clock gates, whose latches the kit's models
        // otherwise leave unknown, while every flip-flop is held; then a first conversion, so
        // that the window sees the controller as it is between conversions
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        convert();
        repeat (10) @(negedge clk);

        if (window == "idle") begin
            $dumpfile("power.vcd");
            $dumpvars(0, power_tb.dut);
            dumping = 1'b1;
            #(IDLE_NS);
            $display("window_ns = %.3f", IDLE_NS);
        end else begin
            @(posedge clk);
            #(CLK_NS / 8) start = 1'b1;
            @(posedge clk);
            $dumpfile("power.vcd");
            $dumpvars(0, power_tb.dut);
            began = $realtime;
            dumping = 1'b1;
            #(CLK_NS / 8) start = 1'b0;
            wait_done();
            $display("window_ns = %.3f", $realtime - began);
            $display("code = %0d", code);
        end
        $display("releases = %0d", releases);
        $dumpflush;
        $display("end of test power");
        $finish;
    end

    // start is launched from a rising clk edge, as the system does
    task automatic convert();
        @(posedge clk);
        #(CLK_NS / 8) start = 1'b1;
        @(posedge clk);
        #(CLK_NS / 8) start = 1'b0;
        wait_done();
        repeat (3) @(negedge clk);
    endtask

    task automatic wait_done();
        fork : waiting
            @(posedge done);
            begin
                #(TIMEOUT_CLK * CLK_NS);
                $display("power_tb: no done");
                $finish;
            end
        join_any
        disable waiting;
    endtask

endmodule
