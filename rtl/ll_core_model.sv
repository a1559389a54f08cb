`timescale 1ns / 1ps

module ll_core_model (
    input  logic pchg_n,
    input  logic sel,
    input  logic pd,
    output logic trip_hi,
    output logic trip_lo
);
    real celsius = 27.0;  // die temperature in C, set by the testbench
    bit  noise = 1'b0;    // seeded shot noise of each discharge when 1
    int  seed = 1;        // seed of that noise

    localparam real BOLTZMANN_Q = 8.617333262e-5;
    localparam real ZERO_C = 273.15;
    localparam real CHARGE = 1.602176634e-19;
    localparam real COARSE_STEP = 0.01;
    localparam real FINE_STEP = 0.001;
    localparam real FINE_BELOW = 0.5;
    localparam real FLOOR = 0.03;
    localparam real RESET_NS = 1.0;
    localparam int  MOST = 64;
    localparam byte DIGIT_0 = "0", DIGIT_9 = "9", UNDERSCORE = "_", HASH = "#";

    // polynomials in (celsius - 50)/50
    localparam int N = 0, LEAK = 1, BIAS = 2, UPPER = 3, LOWER = 4, POLYNOMIALS = 5;
    // tables on the block temperatures
    localparam int PULL0_FAST = 0, PULL0_SLOW = 1, PULL0_TAU = 2, PULLB_FAST = 3, PULLB_SLOW = 4, PULLB_TAU = 5,
                   UPPER_OFFSET = 6, UPPER_DELAY = 7, LOWER_OFFSET = 8, LOWER_DELAY = 9, NOISE0 = 10, NOISEB = 11,
                   BLOCK_TABLES = 12;

    // one corner's fitted parameters
    real vdd, c_s, v_pre, v_drop, reference_drain;
    real coefficient [POLYNOMIALS][4];
    real drain_volts [MOST];
    real law_celsius [MOST];
    real dibl [2][MOST][MOST];
    real other_celsius [MOST];
    real other_current [MOST];
    real other_slope [MOST];
    real block_celsius [MOST];
    real block [BLOCK_TABLES][MOST];
    int  drain_count, law_count, other_count, block_count;
    bit  loaded = 1'b0;

    real upper_ns, lower_ns;
    event released;

    // the last noiseless discharge at each gate level, reused while the temperature stays
    bit  cached [2];
    real cached_celsius [2];
    real cached_upper [2];
    real cached_lower [2];

    // parameter file

    function automatic int polynomial_index(input string base);
        string names [POLYNOMIALS];
        names = '{"n", "leak", "bias", "upper", "lower"};
        for (int index = 0; index < POLYNOMIALS; index++)
            if (base == names[index])
                return index;
        return -1;
    endfunction

    function automatic int block_index(input string base);
        string names [BLOCK_TABLES];
        names = '{"pull0_fast", "pull0_slow", "pull0_tau", "pullb_fast", "pullb_slow", "pullb_tau",
                  "upper_offset", "upper_delay", "lower_offset", "lower_delay", "noise0", "noiseb"};
        for (int index = 0; index < BLOCK_TABLES; index++)
            if (base == names[index])
                return index;
        return -1;
    endfunction

    // splits "dibl0_3_12" into "dibl0", 3 and 12; a missing index is -1
    task automatic split(input string name, output string base, output int first, output int second);
        int cut;
        int indices [2];
        int found;
        string digits;
        found = 0;
        base = name;
        while (found < 2) begin
            cut = base.len() - 1;
            while (cut > 0 && base[cut] >= DIGIT_0 && base[cut] <= DIGIT_9)
                cut = cut - 1;
            if (cut == base.len() - 1 || cut == 0 || base[cut] != UNDERSCORE)
                break;
            digits = base.substr(cut + 1, base.len() - 1);
            indices[found] = digits.atoi();
            base = base.substr(0, cut - 1);
            found = found + 1;
        end
        first = -1;
        second = -1;
        if (found == 1)
            first = indices[0];
        if (found == 2) begin
            first = indices[1];
            second = indices[0];
        end
    endtask

    task load(input string path);
        int    file, got, first, second, row;
        string line, name, base;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ll_core_model: cannot open %s", path);
        drain_count = 0;
        law_count = 0;
        other_count = 0;
        block_count = 0;
        c_s = 0.0;
        v_pre = 0.0;
        v_drop = 0.0;
        while (!$feof(file)) begin
            line = "";
            got = $fgets(line, file);
            if (got > 0 && line[0] != HASH) begin
                got = $sscanf(line, "%s %f", name, value);
                if (got == 2) begin
                    split(name, base, first, second);
                    row = polynomial_index(base);
                    if (first >= MOST || second >= MOST)
                        $fatal(1, "ll_core_model: %s: index out of range in %s", path, name);
                    if (row >= 0 && first >= 0 && first < 4)
                        coefficient[row][first] = value;
                    else if (block_index(base) >= 0 && first >= 0)
                        block[block_index(base)][first] = value;
                    else if (base == "dibl0" && second >= 0)
                        dibl[0][first][second] = value;
                    else if (base == "diblb" && second >= 0)
                        dibl[1][first][second] = value;
                    else if (base == "drain_volts" && first >= 0)
                        drain_volts[first] = value;
                    else if (base == "law_celsius" && first >= 0)
                        law_celsius[first] = value;
                    else if (base == "other_celsius" && first >= 0)
                        other_celsius[first] = value;
                    else if (base == "other" && first >= 0)
                        other_current[first] = value;
                    else if (base == "other_slope" && first >= 0)
                        other_slope[first] = value;
                    else if (base == "block_celsius" && first >= 0)
                        block_celsius[first] = value;
                    else if (name == "drain_volts_count")
                        drain_count = int'(value);
                    else if (name == "law_celsius_count")
                        law_count = int'(value);
                    else if (name == "other_celsius_count")
                        other_count = int'(value);
                    else if (name == "block_celsius_count")
                        block_count = int'(value);
                    else if (name == "vdd")
                        vdd = value;
                    else if (name == "c_s")
                        c_s = value;
                    else if (name == "v_pre")
                        v_pre = value;
                    else if (name == "v_drop")
                        v_drop = value;
                    else if (name == "reference_drain")
                        reference_drain = value;
                    else if (first < 0 && !(name.len() > 6 && name.substr(name.len() - 6, name.len() - 1) == "_count"))
                        $fatal(1, "ll_core_model: %s: unknown parameter %s", path, name);
                end else if (got > 0)
                    $fatal(1, "ll_core_model: %s: unreadable line %s", path, line);
            end
        end
        $fclose(file);
        cached[0] = 1'b0;
        cached[1] = 1'b0;
        if (drain_count < 2 || law_count < 1 || other_count < 1 || block_count < 1 || c_s <= 0.0 || v_pre <= 0.0 || v_drop <= 0.0)
            $fatal(1, "ll_core_model: %s is not a complete parameter set", path);
        loaded = 1'b1;
    endtask

    // equations

    function automatic real thermal_voltage(input real temperature);
        return BOLTZMANN_Q * (temperature + ZERO_C);
    endfunction

    function automatic real polynomial(input int which, input real temperature);
        real x;
        x = (temperature - 50.0) / 50.0;
        return coefficient[which][0] + x * (coefficient[which][1] + x * (coefficient[which][2] + x * coefficient[which][3]));
    endfunction

    // linear through (x0, y0) and (x1, y1), straight on past either end
    function automatic real line(input real x0, input real y0, input real x1, input real y1, input real x);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic int segment(input int which, input int count, input real x);
        int index;
        index = 1;
        case (which)
            0: while (index < count - 1 && x > drain_volts[index]) index = index + 1;
            1: while (index < count - 1 && x > law_celsius[index]) index = index + 1;
            2: while (index < count - 1 && x > other_celsius[index]) index = index + 1;
            default: while (index < count - 1 && x > block_celsius[index]) index = index + 1;
        endcase
        return index;
    endfunction

    function automatic real on_block(input int which, input real temperature);
        int index;
        if (block_count == 1)
            return block[which][0];
        index = segment(3, block_count, temperature);
        return line(block_celsius[index - 1], block[which][index - 1], block_celsius[index], block[which][index], temperature);
    endfunction

    function automatic real dibl_row(input int level, input int row, input real volts);
        int index;
        index = segment(0, drain_count, volts);
        return line(drain_volts[index - 1], dibl[level][row][index - 1], drain_volts[index], dibl[level][row][index], volts);
    endfunction

    function automatic real drain_term(input int level, input real volts, input real temperature);
        int index;
        if (law_count == 1)
            return dibl_row(level, 0, volts);
        index = segment(1, law_count, temperature);
        return line(law_celsius[index - 1], dibl_row(level, index - 1, volts),
                    law_celsius[index], dibl_row(level, index, volts), temperature);
    endfunction

    // weak inversion: prefactor and n at the reference drain, the 1 - exp(-V_DS/U_T) term and DIBL
    function automatic real m1_current(input int level, input real gate, input real volts, input real temperature);
        real thermal, channel;
        thermal = thermal_voltage(temperature);
        channel = (1.0 - $exp(-volts / thermal)) / (1.0 - $exp(-reference_drain / thermal));
        return $exp(polynomial(LEAK, temperature) + gate / (polynomial(N, temperature) * thermal)
                    + drain_term(level, volts, temperature)) * channel;
    endfunction

    // the net other current out of sense; log-linear in temperature between points of one sign
    function automatic real other(input real volts, input real temperature);
        int index;
        real share, low, high, at_reference;
        if (other_count == 1)
            return other_current[0] + other_slope[0] * (volts - reference_drain);
        index = segment(2, other_count, temperature);
        low = other_current[index - 1];
        high = other_current[index];
        share = (temperature - other_celsius[index - 1]) / (other_celsius[index] - other_celsius[index - 1]);
        if (low * high > 0.0)
            at_reference = (low > 0.0 ? 1.0 : -1.0) * $exp($ln(low > 0.0 ? low : -low)
                           + share * ($ln(high > 0.0 ? high : -high) - $ln(low > 0.0 ? low : -low)));
        else
            at_reference = low + share * (high - low);
        return at_reference + line(other_celsius[index - 1], other_slope[index - 1], other_celsius[index],
                                   other_slope[index], temperature) * (volts - reference_drain);
    endfunction

    // a detector's effective trip on sense: its level tap, an offset, and its delay times the slope
    function automatic real trip_level(input int which, input real slope, input real temperature);
        return polynomial(which ? LOWER : UPPER, temperature) + on_block(which ? LOWER_OFFSET : UPPER_OFFSET, temperature)
               - slope * on_block(which ? LOWER_DELAY : UPPER_DELAY, temperature);
    endfunction

    // sense from its precharge level down past both trips, in voltage steps, with m1's gate pulled by
    // sense through its overlap (fast part at once, slow part through the bias string's time constant)
    task automatic discharge(input int level, output real upper_at, output real lower_at);
        real temperature, volts, seconds, slope, lag, bias, fast, slow, tau;
        real step, middle, gate, current, total, delta, decay, previous, threshold, shot;
        real trip_at [2];
        bit  tripped [2];
        temperature = celsius;
        bias = level ? polynomial(BIAS, temperature) : 0.0;
        fast = on_block(level ? PULLB_FAST : PULL0_FAST, temperature);
        slow = on_block(level ? PULLB_SLOW : PULL0_SLOW, temperature);
        tau = on_block(level ? PULLB_TAU : PULL0_TAU, temperature);
        shot = on_block(level ? NOISEB : NOISE0, temperature);
        volts = level ? v_pre : v_drop;
        seconds = 0.0;
        slope = 0.0;
        lag = 0.0;
        for (int which = 0; which < 2; which++) begin
            tripped[which] = 1'b0;
            trip_at[which] = 0.0;
        end
        while (volts > FLOOR && !tripped[1]) begin
            step = volts > FINE_BELOW + 1e-12 ? (volts - FINE_BELOW < COARSE_STEP ? volts - FINE_BELOW : COARSE_STEP) : FINE_STEP;
            middle = volts - step / 2.0;
            gate = bias + fast * slope + lag;
            current = m1_current(level, gate, middle, temperature);
            total = current + other(middle, temperature);
            if (total <= 0.0)
                $fatal(1, "ll_core_model: no discharge at %0.1f C, level %0d, %0.3f V", temperature, level, middle);
            delta = c_s * step / total;
            if (noise)
                delta = delta - $sqrt(shot * CHARGE * total * delta) * $dist_normal(seed, 0, 1000000) / 1.0e6 / total;
            slope = -total / c_s;
            decay = tau > 0.0 ? $exp(-delta / tau) : 0.0;
            lag = lag * decay + slow * slope * (1.0 - decay);
            previous = volts;
            volts = volts - step;
            for (int which = 0; which < 2; which++)
                if (!tripped[which]) begin
                    threshold = trip_level(which, -slope, temperature);
                    if (volts <= threshold) begin
                        trip_at[which] = seconds + delta * (previous < threshold ? 0.0 : (previous - threshold) / step);
                        tripped[which] = 1'b1;
                    end
                end
            seconds = seconds + delta;
        end
        if (!tripped[0] || !tripped[1])
            $fatal(1, "ll_core_model: no trip at %0.1f C, level %0d", temperature, level);
        upper_at = trip_at[0];
        lower_at = trip_at[1];
    endtask

    // pins

    initial begin
        trip_hi = 1'b0;
        trip_lo = 1'b0;
    end

    always @(released) begin : upper_detector
        #(upper_ns) trip_hi = 1'b1;
    end

    always @(released) begin : lower_detector
        #(lower_ns) trip_lo = 1'b1;
    end

    always @(posedge pchg_n) begin
        real upper_s, lower_s;
        disable upper_detector;
        disable lower_detector;
        trip_hi = 1'b0;
        trip_lo = 1'b0;
        if (!loaded)
            $fatal(1, "ll_core_model: released previous load()");
        discharge(sel === 1'b1, upper_s, lower_s);
        upper_ns = upper_s * 1.0e9;
        lower_ns = lower_s * 1.0e9;
        #0 -> released;
    end

    // power-down: both detectors' stage nodes are pulled low; the levels' settling on wake is not modelled
    always @(posedge pd) begin
        disable upper_detector;
        disable lower_detector;
        trip_hi = 1'b0;
        trip_lo = 1'b0;
    end

    always @(negedge pchg_n) begin
        disable upper_detector;
        disable lower_detector;
        #(RESET_NS);
        if (pchg_n !== 1'b1) begin
            trip_hi = 1'b0;
            trip_lo = 1'b0;
        end
    end
endmodule
