`timescale 1ns / 1ps

module model_tb;
    logic    pchg_n = 1'b0;
    logic    sel = 1'b0;
    wire     trip_hi, trip_lo;
    string   params;
    int      count;
    real     temperature;
    real     window [2];
    realtime upper_at, lower_at;

    ll_core_model core (.pchg_n(pchg_n), .sel(sel), .pd(1'b0), .trip_hi(trip_hi), .trip_lo(trip_lo));

    // one precharge of 4096 clk, release, then the trip_hi to trip_lo window as the pins show it
    task automatic measure(input bit level, output real window_ns);
        pchg_n = 1'b0;
        sel = level;
        #16384;
        if (trip_hi !== 1'b0 || trip_lo !== 1'b0)
            $fatal(1, "model_tb: trips not reset by the precharge");
        pchg_n = 1'b1;
        fork
            begin
                @(posedge trip_hi) upper_at = $realtime;
                @(posedge trip_lo) lower_at = $realtime;
            end
            begin
                #100_000_000;
                $fatal(1, "model_tb: no trip within 100 ms at %0.1f C, level %0d", temperature, level);
            end
        join_any
        disable fork;
        window_ns = lower_at - upper_at;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params) || !$value$plusargs("count=%d", count))
            $fatal(1, "model_tb: needs +params=FILE +count=N +celsius0=T ...");
        core.load(params);
        for (int index = 0; index < count; index++) begin
            if (!$value$plusargs($sformatf("celsius%0d=%%f", index), temperature))
                $fatal(1, "model_tb: no +celsius%0d", index);
            core.celsius = temperature;
            measure(1'b0, window[0]);
            measure(1'b1, window[1]);
            $display("t0_model_%0dc = %.12e", $rtoi(temperature), window[0] * 1.0e-9);
            $display("tb_model_%0dc = %.12e", $rtoi(temperature), window[1] * 1.0e-9);
            $display("lnr_model_%0dc = %.12f", $rtoi(temperature), $ln(window[0] / window[1]));
        end
        $finish;
    end
endmodule
