`timescale 1ns / 1ps

module logic_tb;

    localparam real CLK_NS       = 4.0;
    localparam real PRECHARGE_NS = 16384.0;
    localparam int  TIMEOUT_CLK  = 1 << 24;
    localparam int  COUNT_LIMIT  = 7 << 20;
    localparam real TRIM_LOW_C   = 20.0;
    localparam real TRIM_HIGH_C  = 90.0;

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

    bit    clock_on = 1'b0;
    int    pulses;
    string test_name;
    string params;

    ll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .test_mode(test_mode), .strobe(strobe),
        .test_sel(test_sel), .trip_hi(trip_hi), .trip_lo(trip_lo), .pchg_n(pchg_n), .sel(sel),
        .pd(pd), .busy(busy), .done(done), .code(code), .overflow(overflow), .trip_raw(trip_raw), .sdo(sdo)
    );

    ll_core_model core (.pchg_n(pchg_n), .sel(sel), .pd(pd), .trip_hi(trip_hi), .trip_lo(trip_lo));

    // count clock
    always begin
        if (clock_on) begin
            #(CLK_NS / 2) clk = ~clk;
        end else begin
            clk = 1'b0;
            @(posedge clock_on);
        end
    end

    // model windows
    // trip edges of the model itself, so the code can be held against the exact ratio
    real hi_time;
    real release_time;
    real window_sum[2];
    real reach_sum[2];
    int  windows[2];

    always @(posedge pchg_n) release_time = $realtime;
    always @(posedge trip_hi) hi_time = $realtime;
    always @(posedge trip_lo) begin
        window_sum[sel] += $realtime - hi_time;
        reach_sum[sel]  += $realtime - release_time;
        windows[sel]    += 1;
    end

    task automatic clear_windows();
        for (int gate = 0; gate < 2; gate++) begin
            window_sum[gate] = 0.0;
            reach_sum[gate]  = 0.0;
            windows[gate]    = 0;
        end
    endtask

    task automatic check(input bit ok, input string what);
        $display("check %s %s", what, ok ? "pass" : "fail");
    endtask

    // done pulses and busy drops
    int  done_pulses;
    int  busy_drops;
    real done_rise;
    real done_width_ns;

    always @(posedge done) begin
        done_pulses++;
        done_rise = $realtime;
    end
    always @(negedge done) done_width_ns = $realtime - done_rise;
    always @(negedge busy) busy_drops++;

    // trip_raw pulses and widths, by gate level
    int  raw_pulses[2];
    real raw_rise;
    real raw_width[2];

    always @(posedge trip_raw) begin
        raw_rise = $realtime;
        raw_pulses[sel]++;
    end
    always @(negedge trip_raw) raw_width[sel] = $realtime - raw_rise;

    // core power-down: pd falls on the edge that starts the first precharge, a whole precharge
    // before the first release, and is high again from the end of the conversion
    real pd_fall;
    real first_release;

    always @(negedge pd) pd_fall = $realtime;
    always @(posedge pchg_n) if (first_release < 0.0) first_release = $realtime;

    function automatic bit power_down_ok();
        return pd === 1'b1 && pd_fall >= 0.0 && first_release - pd_fall > (PRECHARGE_NS - CLK_NS);
    endfunction

    task automatic clear_monitors();
        pd_fall = -1.0;
        first_release = -1.0;
        done_pulses = 0;
        busy_drops = 0;
        done_width_ns = 0.0;
        for (int gate = 0; gate < 2; gate++) begin
            raw_pulses[gate] = 0;
            raw_width[gate]  = 0.0;
        end
        clear_windows();
    endtask

    function automatic bit known_outputs();
        return $countbits({pchg_n, sel, busy, done, code, overflow, trip_raw, sdo}, 1'bx, 1'bz) == 0;
    endfunction

    // normal mode
    task automatic power_up();
        test_mode = 1'b0;
        rst_n = 1'b0;
        clock_on = 1'b1;
        #(10 * CLK_NS);
        @(negedge clk);
        rst_n = 1'b1;
        #(10 * CLK_NS);
    endtask

    task automatic begin_conversion(input real celsius);
        core.celsius = celsius;
        clear_monitors();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic finish_conversion(input real began, output int result, output bit overflowed, output longint clocks);
        fork : wait_done
            @(posedge done);
            #(TIMEOUT_CLK * CLK_NS);
        join_any
        disable wait_done;
        check(done === 1'b1, $sformatf("conversion_ends %.2f", core.celsius));
        result = code;
        overflowed = overflow;
        clocks = longint'(($realtime - began) / CLK_NS);
        repeat (3) @(negedge clk);
    endtask

    task automatic convert(input real celsius, output int result, output bit overflowed, output longint clocks);
        real began;
        begin_conversion(celsius);
        began = $realtime;
        finish_conversion(began, result, overflowed, clocks);
    endtask

    task automatic report(input real celsius, input int result, input bit overflowed);
        $display("conversion celsius=%.4f code=%0d overflow=%0d r0=%0d rb=%0d window0_ns=%.6f windowb_ns=%.6f taps=%0d",
                 celsius, result, overflowed, windows[0], windows[1],
                 windows[0] ? window_sum[0] / windows[0] : 0.0, windows[1] ? window_sum[1] / windows[1] : 0.0,
                 dut.period_taps);
    endtask

    function automatic bit one_done();
        return done_pulses == 1 && busy_drops == 1 && !busy && done_width_ns > 0.99 * CLK_NS && done_width_ns < 1.01 * CLK_NS;
    endfunction

    // sweep from +from= to +to= by +step= in C
    task automatic sweep();
        real low, high, step, celsius;
        int result;
        bit overflowed;
        longint clocks;
        if (!$value$plusargs("from=%f", low)) low = 0.0;
        if (!$value$plusargs("to=%f", high)) high = 100.0;
        if (!$value$plusargs("step=%f", step)) step = 1.0;
        // the dither is taken out by the testbench alone, to show the step that it removes
        if ($test$plusargs("no_dither"))
            force dut.tap_select = '0;
        power_up();
        for (int i = 0; low + i * step <= high + step / 1000.0; i++) begin
            celsius = low + i * step;
            convert(celsius, result, overflowed, clocks);
            report(celsius, result, overflowed);
            check(one_done(), $sformatf("done_pulse %.2f", celsius));
            check(power_down_ok(), $sformatf("power_down %.2f", celsius));
        end
    endtask

    // trim points with the model's shot noise, +conversions= at 20 and at 90 C from seed +seed=
    task automatic spread();
        int result, conversions, first;
        bit overflowed;
        longint clocks;
        if (!$value$plusargs("seed=%d", first)) first = 1;
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 16;
        core.seed = first;
        core.noise = 1'b1;
        power_up();
        for (int point = 0; point < 2; point++)
            for (int k = 0; k < conversions; k++) begin
                convert(point ? TRIM_HIGH_C : TRIM_LOW_C, result, overflowed, clocks);
                report(point ? TRIM_HIGH_C : TRIM_LOW_C, result, overflowed);
            end
    endtask

    // test mode
    localparam real SLOW_NS = PRECHARGE_NS;

    task automatic strobe_cycle(input real period);
        #(period / 2) strobe = 1'b1;
        #(period / 2) strobe = 1'b0;
    endtask

    // one test-mode conversion, strobe period0 during the first discharge and periodb during the second
    task automatic test_conversion(input real celsius, input real period0, input real periodb,
                                   output int count0, output int countb);
        int steps;
        real half;
        bit sequence_ok;
        bit sel_ok;
        logic [45:0] shifted;
        int seen[6];
        int seen_count;
        core.celsius = celsius;
        clear_monitors();
        test_sel = 1'b0;
        start = 1'b1;
        strobe_cycle(SLOW_NS);
        start = 1'b0;
        seen[0] = dut.phase;
        seen_count = 1;
        sel_ok = 1'b1;
        steps = 0;
        half = SLOW_NS / 2;
        while (dut.phase != dut.IDLE && steps < 50_000_000) begin
            #(half) strobe = 1'b1;
            // the next period is chosen once the edge has acted, as the tester does
            #0.001;
            sel_ok &= sel === test_sel;
            if (dut.phase == dut.PRE1)
                test_sel = 1'b1;
            if (dut.phase != seen[seen_count - 1]) begin
                if (seen_count < 6)
                    seen[seen_count] = dut.phase;
                seen_count++;
            end
            half = (!pchg_n ? SLOW_NS : (sel ? periodb : period0)) / 2;
            #(half - 0.001) strobe = 1'b0;
            steps++;
        end
        sequence_ok = seen_count == 5 && seen[0] == dut.PRE0 && seen[1] == dut.DIS0 && seen[2] == dut.PRE1
                      && seen[3] == dut.DIS1 && seen[4] == dut.IDLE;
        check(sequence_ok, $sformatf("test_sequence %.2f", celsius));
        check(sel_ok, $sformatf("test_sel %.2f", celsius));
        check(done === 1'b1 && !busy, $sformatf("test_done %.2f", celsius));

        // raw counts, count0 then countb, most significant bit first
        for (int i = 45; i >= 0; i--) begin
            shifted[i] = sdo;
            strobe_cycle(SLOW_NS);
        end
        count0 = shifted[45:23];
        countb = shifted[22:0];
        check(raw_pulses[0] == 1 && raw_pulses[1] == 1, $sformatf("one_raw_pulse %.2f", celsius));
        $display("raw celsius=%.4f gate=0 count=%0d width_ns=%.6f period_ns=%.6f", celsius, count0, raw_width[0], period0);
        $display("raw celsius=%.4f gate=1 count=%0d width_ns=%.6f period_ns=%.6f", celsius, countb, raw_width[1], periodb);
        check(abs(count0 - raw_width[0] / period0) <= 1.0 && abs(countb - raw_width[1] / periodb) <= 1.0,
              $sformatf("raw_counts %.2f", celsius));
    endtask

    // about 3000 counts a pulse and about 4 ns at the least, stretched by spread, and a whole
    // number of 2 ps so that both halves fall on the time grid
    function automatic real strobe_period(input real width, input real spread);
        real period;
        period = spread * (width / 3000.0 < CLK_NS ? CLK_NS : width / 3000.0);
        return 0.002 * $rtoi(period / 0.002);
    endfunction

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // +temps= list of C; first at a 4 ns strobe, then at periods that give about 3000 counts
    task automatic test_mode_run();
        real celsius;
        real width0, widthb;
        int count0, countb;
        string temps;
        string field;
        int position;
        real spread[3] = '{1.0, 1.0173, 0.98713};
        if (!$value$plusargs("temps=%s", temps)) temps = "0,50,100";
        rst_n = 1'b0;
        test_mode = 1'b1;
        clock_on = 1'b0;
        #100;
        rst_n = 1'b1;
        #100;
        while (temps.len() > 0) begin
            position = 0;
            while (position < temps.len() && temps[position] != ",") position++;
            field = temps.substr(0, position - 1);
            if ($sscanf(field, "%f", celsius) != 1) begin
                check(1'b0, {"temperature_list ", temps});
                break;
            end
            if (position < temps.len())
                temps = temps.substr(position + 1, temps.len() - 1);
            else
                temps = "";
            test_conversion(celsius, CLK_NS, CLK_NS, count0, countb);
            width0 = raw_width[0];
            widthb = raw_width[1];
            for (int i = 0; i < 3; i++)
                test_conversion(celsius, strobe_period(width0, spread[i]), strobe_period(widthb, spread[(i + 1) % 3]),
                                count0, countb);
        end

        // a strobe of test mode does not run the count clock's sequence
        check(!busy && !done, "test_mode_idle");
    endtask

    // bad inputs, each against a clean conversion at the same temperature
    task automatic reference(input real celsius, output int result, output longint clocks);
        bit overflowed;
        convert(celsius, result, overflowed, clocks);
        report(celsius, result, overflowed);
        check(!overflowed && one_done(), $sformatf("reference %.2f", celsius));
    endtask

    task automatic trip_lo_stuck();
        int result, clean;
        bit overflowed;
        longint clocks, clean_clocks, upper_clocks;
        power_up();
        reference(50.0, clean, clean_clocks);
        force trip_lo = 1'b0;
        convert(50.0, result, overflowed, clocks);
        release trip_lo;
        $display("stuck_low clocks=%0d code=%0d overflow=%0d", clocks, result, overflowed);
        check(overflowed && result == 14'h3fff && one_done(), "trip_lo_stuck_overflow");
        // the window opens at the upper trip and never closes, so the count stops COUNT_LIMIT clk after it
        upper_clocks = longint'((hi_time - release_time) / CLK_NS);
        $display("stuck_low upper_clocks=%0d", upper_clocks);
        check(clocks >= 4096 + upper_clocks + COUNT_LIMIT && clocks < 4096 + upper_clocks + COUNT_LIMIT + 64, "trip_lo_stuck_time");
        // overflow stays until the next start, which clears it
        repeat (100) @(negedge clk);
        check(overflow === 1'b1, "trip_lo_stuck_overflow_held");
        convert(50.0, result, overflowed, clocks);
        check(!overflowed && result == clean, "trip_lo_stuck_recovers");
    endtask

    task automatic trip_hi_stuck();
        int result, clean;
        bit overflowed;
        longint clocks, clean_clocks;
        real expected;
        power_up();
        reference(40.0, clean, clean_clocks);
        force trip_hi = 1'b1;
        convert(40.0, result, overflowed, clocks);
        release trip_hi;
        // each count then runs from release to the lower trip
        expected = 512.0 * $ln((reach_sum[0] / windows[0]) / (reach_sum[1] / windows[1])) / $ln(2.0);
        $display("stuck_high code=%0d expected=%.3f overflow=%0d", result, expected, overflowed);
        check(!overflowed && one_done() && abs(result - expected) <= 4.0, "trip_hi_stuck_code");
    endtask

    int releases;

    always @(posedge pchg_n) releases++;

    // a trip_hi pulse just after the first release, and a dropout of trip_hi inside the second window;
    // neither may end a discharge. The dropout costs about four of some 1,000 counts (3 LSB), while an
    // early end would move the code by hundreds
    task automatic trip_hi_pulses();
        int result, clean;
        int clean_releases;
        bit overflowed;
        longint clocks, clean_clocks;
        real began;
        power_up();
        releases = 0;
        reference(30.0, clean, clean_clocks);
        clean_releases = releases;
        releases = 0;
        begin_conversion(30.0);
        began = $realtime;
        fork : glitching
            begin
                wait (dut.phase == dut.DIS0 && pchg_n);
                #20.0 force trip_hi = 1'b1;
                #6.0 release trip_hi;
                wait (dut.phase == dut.DIS1 && trip_hi && pchg_n);
                #100.0 force trip_hi = 1'b0;
                #12.0 release trip_hi;
            end
        join_none
        finish_conversion(began, result, overflowed, clocks);
        disable glitching;
        release trip_hi;
        $display("trip_hi_pulses code=%0d clean=%0d releases=%0d clean_releases=%0d", result, clean, releases, clean_releases);
        check(one_done() && !overflowed && releases == clean_releases && abs(result - clean) <= 8, "trip_hi_pulses_ignored");
    endtask

    task automatic start_during();
        int result, clean;
        bit overflowed;
        longint clocks, clean_clocks;
        real began;
        power_up();
        reference(70.0, clean, clean_clocks);
        begin_conversion(70.0);
        began = $realtime;
        pulses = 0;
        fork : pulsing
            begin
                wait (dut.phase == dut.PRE0) pulse_start(1000);
                wait (dut.phase == dut.DIS0 && trip_hi) pulse_start(2);
                wait (dut.phase == dut.PRE1) pulse_start(2000);
                wait (dut.phase == dut.DIS1 && trip_hi) pulse_start(1);
                wait (dut.phase == dut.DIS1 && !pchg_n) pulse_start(10);
                wait (dut.phase == dut.ENCODE) pulse_start(3);
            end
        join_none
        finish_conversion(began, result, overflowed, clocks);
        disable pulsing;
        $display("start_during code=%0d clean=%0d clocks=%0d clean_clocks=%0d pulses=%0d", result, clean, clocks, clean_clocks, pulses);
        check(pulses == 6 && one_done() && !overflowed && result == clean && clocks == clean_clocks, "start_during_ignored");
        repeat (100) @(negedge clk);
        check(!busy, "start_during_no_restart");
    endtask

    task automatic pulse_start(input int delay);
        repeat (delay) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        pulses++;
    endtask

    task automatic reset_during();
        int result, clean;
        bit overflowed;
        longint clocks, clean_clocks;
        power_up();
        reference(60.0, clean, clean_clocks);
        for (int gate = 0; gate < 2; gate++) begin
            begin_conversion(60.0);
            wait (sel == gate && trip_hi && pchg_n);
            #(CLK_NS * 3.3);
            rst_n = 1'b0;
            #0.5;
            check(known_outputs() && !(|{pchg_n, sel, busy, done, code, overflow, trip_raw, sdo}),
                  $sformatf("reset_in_discharge%0d_clears", gate));
            #(CLK_NS * 10);
            @(negedge clk);
            rst_n = 1'b1;
            convert(60.0, result, overflowed, clocks);
            check(!overflowed && result == clean && one_done(), $sformatf("reset_in_discharge%0d_recovers", gate));
        end
    endtask

    int root_edges;

    always @(posedge dut.root_clock) root_edges++;

    task automatic strobe_in_normal_mode();
        int result, clean;
        bit overflowed;
        longint clocks, clean_clocks;
        bit quiet;
        power_up();
        reference(80.0, clean, clean_clocks);
        fork : strobing
            forever strobe_cycle(7.3);
        join_none
        quiet = 1'b1;
        root_edges = 0;
        repeat (1000) begin
            @(posedge strobe);
            quiet &= !busy && !done && code == clean && !sdo && pd;
        end
        check(quiet, "strobe_in_idle");
        // no clock reaches the flip-flops between conversions
        check(root_edges == 0, "clock_held_in_idle");
        convert(80.0, result, overflowed, clocks);
        disable strobing;
        check(result == clean && clocks == clean_clocks && one_done(), "strobe_in_conversion");
    endtask

    task automatic gates_swapped();
        int result;
        bit overflowed;
        longint clocks;
        power_up();
        // the model sees the other gate level in each phase, so tB is longer than t0
        fork
            convert(50.0, result, overflowed, clocks);
            begin
                wait (dut.phase == dut.PRE0) force sel = 1'b1;
                wait (dut.phase == dut.PRE1) force sel = 1'b0;
                wait (dut.phase == dut.IDLE) release sel;
            end
        join
        $display("gates_swapped code=%0d overflow=%0d", result, overflowed);
        check(result == 0 && !overflowed && one_done(), "negative_reading_held_at_zero");
    endtask

    // unknown outputs during and after reset, in both modes
    task automatic reset_test();
        int unknown;
        unknown = 0;
        #1;
        clock_on = 1'b1;
        #(5 * CLK_NS);
        unknown += $countbits({pchg_n, sel, busy, done, code, overflow, trip_raw, sdo}, 1'bx, 1'bz);
        @(negedge clk);
        rst_n = 1'b1;
        #(100 * CLK_NS);
        unknown += $countbits({pchg_n, sel, busy, done, code, overflow, trip_raw, sdo}, 1'bx, 1'bz);
        rst_n = 1'b0;
        test_mode = 1'b1;
        #(5 * CLK_NS);
        unknown += $countbits({pchg_n, sel, busy, done, code, overflow, trip_raw, sdo}, 1'bx, 1'bz);
        rst_n = 1'b1;
        repeat (5) strobe_cycle(100.0);
        unknown += $countbits({pchg_n, sel, busy, done, code, overflow, trip_raw, sdo}, 1'bx, 1'bz);
        $display("reset_unknown = %0d", unknown);
        check(unknown == 0, "reset_known");
    endtask

    initial begin
        if (!$value$plusargs("test=%s", test_name)) test_name = "sweep";
        if ($value$plusargs("params=%s", params)) core.load(params);
        if (test_name == "sweep") sweep();
        else if (test_name == "test_mode") test_mode_run();
        else if (test_name == "trip_lo_stuck") trip_lo_stuck();
        else if (test_name == "trip_hi_stuck") trip_hi_stuck();
        else if (test_name == "start_during") start_during();
        else if (test_name == "trip_hi_pulses") trip_hi_pulses();
        else if (test_name == "reset_during") reset_during();
        else if (test_name == "strobe_in_normal_mode") strobe_in_normal_mode();
        else if (test_name == "gates_swapped") gates_swapped();
        else if (test_name == "reset") reset_test();
        else if (test_name == "spread") spread();
        else check(1'b0, {"known_test ", test_name});
        $display("end of test %s", test_name);
        $finish;
    end

endmodule
