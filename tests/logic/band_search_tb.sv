`timescale 1ns/1fs

module band_search_tb;

    localparam real REF_PERIOD = 20.0;  // ns, 50 MHz
    localparam real L_TANK     = 2.5e-9;
    localparam real PI         = 3.14159265358979;
    localparam int  MAX_CYCLES = 4200;
    localparam int  RUN_LIMIT  = 6000;

    localparam int OSC_RUNNING = 0;
    localparam int OSC_WITH_EN = 1;
    localparam int OSC_NEVER   = 2;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        clk_div = 1'b0;
    logic [3:0]  window_log2 = 4'd9;
    logic [12:0] target = 13'd0;
    logic [7:0]  code;
    logic        busy;
    logic        done;
    logic        error;

    band_search dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div),
        .window_log2(window_log2), .target(target),
        .code(code), .busy(busy), .done(done), .error(error)
    );

    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

    // BEHAVIOURAL OSCILLATOR AND DIVIDER
    real freq [0:255];                  // Hz, tank frequency per code
    bit  osc_on = 1'b0;
    bit  osc_running = 1'b0;
    real osc_first_edge = 0.0;          // ns after osc_on

    // Edge times are accumulated as reals so that rounding never drifts the count.
    initial begin : oscillator
        real next_edge;
        forever begin
            wait (osc_on);
            osc_running = 1'b1;
            next_edge = $realtime + osc_first_edge;
            forever begin
                #(next_edge - $realtime);
                if (!osc_on && !clk_div)
                    break;
                if ((^code) === 1'bx)
                    $fatal(1, "oscillator: bank code unknown at %.3f ns", $realtime);
                clk_div = ~clk_div;
                next_edge = next_edge + 8.0e9 / freq[code];
            end
            osc_running = 1'b0;
        end
    end

    // TANK TABLES
    // C(code) = C0 + code * dC on a fixed coil.
    task automatic table_by_ends(input real f_first, input real f_last);
        real c_first, c_last, c_step;
        c_first = 1.0 / ((2.0 * PI * f_first) ** 2 * L_TANK);
        c_last  = 1.0 / ((2.0 * PI * f_last) ** 2 * L_TANK);
        c_step  = (c_last - c_first) / 255.0;
        for (int c = 0; c < 256; c++)
            freq[c] = 1.0 / (2.0 * PI * $sqrt(L_TANK * (c_first + c * c_step)));
    endtask

    // Places code k at f_k with f(k) - f(k + 1) = step.
    task automatic table_by_step(input int k, input real f_k, input real step);
        real c_k, c_next, c_step, c_first;
        c_k     = 1.0 / ((2.0 * PI * f_k) ** 2 * L_TANK);
        c_next  = 1.0 / ((2.0 * PI * (f_k - step)) ** 2 * L_TANK);
        c_step  = c_next - c_k;
        c_first = c_k - k * c_step;
        if (c_first <= 0.0)
            $fatal(1, "table_by_step: no positive C0 for k %0d", k);
        for (int c = 0; c < 256; c++)
            freq[c] = 1.0 / (2.0 * PI * $sqrt(L_TANK * (c_first + c * c_step)));
    endtask

    function automatic real exact_count(input int c, input int log2_window);
        return 2.0 * freq[c] / 16.0 * (1 << log2_window) * REF_PERIOD * 1.0e-9;
    endfunction

    function automatic int count_for(input real f, input int log2_window);
        return $rtoi(2.0 * f / 16.0 * (1 << log2_window) * REF_PERIOD * 1.0e-9 + 0.5);
    endfunction

    function automatic int nearest_code(input int target_count, input int log2_window);
        int  best;
        real best_distance, distance;
        best = 0;
        best_distance = 1.0e9;
        for (int c = 0; c < 256; c++) begin
            distance = exact_count(c, log2_window) - target_count;
            if (distance < 0.0)
                distance = -distance;
            if (distance < best_distance) begin
                best = c;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic real div_period(input int c);
        return 16.0e9 / freq[c];
    endfunction

    // UNKNOWN-OUTPUT MONITOR
    // Icarus 13 returns true from $isunknown on known vectors, so an XOR reduction is used.
    function automatic bit outputs_unknown();
        return (^{code, busy, done, error}) === 1'bx;
    endfunction

    int unknown_outputs = 0;
    bit reset_applied = 1'b0;

    always @(code or busy or done or error or posedge clk_ref)
        if (reset_applied && outputs_unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN at %.3f ns: code %b busy %b done %b error %b",
                         $realtime, code, busy, done, error);
        end

    // RESULTS
    int passed = 0;
    int failed = 0;
    int max_cycles = 0;
    int sweep_total = 0;
    int sweep_misses = 0;
    int sweep_worst = 0;

    task automatic record(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("MISS %s: %s", name, detail);
        end
    endtask

    // ONE SEARCH
    task automatic run_search(
        input  int target_count,
        input  int log2_window,
        input  int osc_mode,
        input  real first_edge,
        input  int stop_cycle,
        output int result,
        output int cycles,
        output bit ended_done,
        output bit ended_error,
        output bit ended_busy
    );
        osc_on = 1'b0;
        wait (!osc_running);

        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (2) @(negedge clk_ref);
        target = target_count[12:0];
        window_log2 = log2_window[3:0];
        rst_n = 1'b1;

        if (osc_mode == OSC_RUNNING) begin
            osc_first_edge = first_edge;
            osc_on = 1'b1;
        end
        repeat (10) @(negedge clk_ref);

        // Start rises with en, and the tank needs 300 ns to start.
        start = 1'b1;
        if (osc_mode == OSC_WITH_EN) begin
            osc_first_edge = 300.0 + first_edge;
            osc_on = 1'b1;
        end

        cycles = 0;
        while (cycles < RUN_LIMIT) begin
            @(posedge clk_ref);
            cycles++;
            #1;
            start = 1'b0;
            if (cycles == stop_cycle)
                osc_on = 1'b0;
            if (done || error)
                break;
        end

        result = code;
        ended_done = done;
        ended_error = error;
        ended_busy = busy;
    endtask

    // Search expected to end within one code of the nearest.
    task automatic expect_near(input string name, input int target_count, input int log2_window,
                               input int osc_mode, input real first_edge);
        int result, cycles, nearest, distance;
        bit ended_done, ended_error, ended_busy, ok;
        run_search(target_count, log2_window, osc_mode, first_edge, -1,
                   result, cycles, ended_done, ended_error, ended_busy);
        nearest = nearest_code(target_count, log2_window);
        distance = result > nearest ? result - nearest : nearest - result;
        ok = ended_done && !ended_error && !ended_busy && distance <= 1;
        if (log2_window == 9) begin
            ok = ok && cycles <= MAX_CYCLES;
            if (cycles > max_cycles)
                max_cycles = cycles;
        end
        record(name, ok, $sformatf("target %0d nearest %0d (%.2f) result %0d (%.2f) cycles %0d done %0b error %0b",
               target_count, nearest, exact_count(nearest, log2_window), result,
               exact_count(result, log2_window), cycles, ended_done, ended_error));
    endtask

    // Search expected to stop with error high and done low.
    task automatic expect_error(input string name, input int target_count, input int osc_mode,
                                input int stop_cycle);
        int result, cycles;
        bit ended_done, ended_error, ended_busy;
        run_search(target_count, 9, osc_mode, 3.0, stop_cycle,
                   result, cycles, ended_done, ended_error, ended_busy);
        record(name, ended_error && !ended_done && !ended_busy,
               $sformatf("stop at cycle %0d, ended at cycle %0d with code %0d done %0b error %0b busy %0b",
                         stop_cycle, cycles, result, ended_done, ended_error, ended_busy));
    endtask

    // STIMULUS
    initial begin : cases
        int  target_count, result, cycles, nearest, distance;
        bit  ended_done, ended_error, ended_busy, was_busy;
        real period, target_hz, count_scale;

        // RESET
        rst_n = 1'b0;
        #1;
        reset_applied = 1'b1;
        record("reset_async", !outputs_unknown() && code == 8'd0 && !busy && !done && !error,
               $sformatf("before any clock edge: code %b busy %b done %b error %b", code, busy, done, error));
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        record("reset_release", !outputs_unknown() && code == 8'd0 && !busy && !done && !error,
               $sformatf("after release: code %b busy %b done %b error %b", code, busy, done, error));

        table_by_ends(1.95e9, 1.38e9);
        target = count_for(1.65e9, 9);
        osc_first_edge = 2.0;
        osc_on = 1'b1;
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (1000) @(posedge clk_ref);
        #7;
        was_busy = busy;
        rst_n = 1'b0;
        #1;
        record("reset_mid_search", was_busy && !outputs_unknown() && code == 8'd0 && !busy && !done && !error,
               $sformatf("reset between clock edges: busy before %b, code %b busy %b done %b error %b",
                         was_busy, code, busy, done, error));
        osc_on = 1'b0;
        #100;
        rst_n = 1'b1;

        // NOMINAL TABLE
        expect_near("tt_1400MHz", count_for(1.40e9, 9), 9, OSC_RUNNING, 1.0);
        expect_near("tt_1500MHz", count_for(1.50e9, 9), 9, OSC_RUNNING, 4.0);
        expect_near("tt_1650MHz", count_for(1.65e9, 9), 9, OSC_RUNNING, 7.0);
        expect_near("tt_1800MHz", count_for(1.80e9, 9), 9, OSC_RUNNING, 2.5);
        expect_near("tt_1900MHz", count_for(1.90e9, 9), 9, OSC_RUNNING, 5.5);
        expect_near("tt_code0_edge", $rtoi(exact_count(0, 9)), 9, OSC_RUNNING, 3.0);
        expect_near("tt_above_band", $rtoi(exact_count(0, 9)) + 40, 9, OSC_RUNNING, 3.0);
        expect_near("tt_below_band", $rtoi(exact_count(255, 9)) - 40, 9, OSC_RUNNING, 3.0);

        // STEP OF 1.1 COUNTS
        // Target just above code k + 1 and just below code k, at a major carry and elsewhere.
        count_scale = 2.0 / 16.0 * 512.0 * REF_PERIOD * 1.0e-9;
        for (int pair = 0; pair < 2; pair++) begin
            int k;
            k = pair == 0 ? 127 : 200;
            target_count = pair == 0 ? 2047 : 1921;
            for (int order = 0; order < 2; order++) begin
                real above;
                above = order == 0 ? 0.9 : 0.2;
                table_by_step(k, (target_count + above) / count_scale, 1.1 / count_scale);
                period = div_period(k);
                for (int phase = 0; phase < 16; phase++)
                    expect_near($sformatf("step_1p1_code%0d_%s_phase%0d", k,
                                          order == 0 ? "near_upper" : "near_lower", phase),
                                target_count, 9, OSC_RUNNING, 0.5 + phase * period / 16.0);
            end
        end

        // GATE PHASE SWEEP AT ODD TARGETS
        table_by_step(250, 1401.0e6, 1.73e6);
        target_count = count_for(1400.43e6, 9);
        period = div_period(250);
        for (int phase = 0; phase < 32; phase++)
            expect_near($sformatf("ff_odd_%0d_phase%0d", target_count, phase),
                        target_count, 9, OSC_RUNNING, 0.25 + phase * period / 32.0);

        table_by_step(250, (1793 + 0.9) / count_scale, 1.1 / count_scale);
        period = div_period(250);
        for (int phase = 0; phase < 16; phase++)
            expect_near($sformatf("step_1p1_odd_1793_phase%0d", phase),
                        1793, 9, OSC_RUNNING, 0.25 + phase * period / 16.0);

        // START WITH EN
        table_by_ends(1.95e9, 1.38e9);
        period = div_period(128);
        for (int phase = 0; phase < 4; phase++)
            expect_near($sformatf("start_with_en_phase%0d", phase),
                        count_for(1.65e9, 9), 9, OSC_WITH_EN, phase * period / 4.0);

        // SHORT WINDOW
        // With 16-cycle windows only the first two decisions are resolved.
        run_search(count_for(1.65e9, 4), 4, OSC_RUNNING, 3.0, -1,
                   result, cycles, ended_done, ended_error, ended_busy);
        nearest = nearest_code(count_for(1.65e9, 4), 4);
        record("window16_first_two", ended_done && !ended_error && result[7:6] == nearest[7:6],
               $sformatf("nearest %0d result %0d cycles %0d", nearest, result, cycles));

        // STOPPED DIVIDED CLOCK
        expect_error("clk_div_held_low", count_for(1.65e9, 9), OSC_NEVER, -1);
        expect_error("clk_div_stops_in_window3", count_for(1.65e9, 9), OSC_RUNNING, 1300);
        expect_error("clk_div_stops_in_wait", count_for(1.65e9, 9), OSC_RUNNING, 538);
        expect_error("clk_div_stops_in_last_window", count_for(1.65e9, 9), OSC_RUNNING, 3900);

        // TARGET SWEEP
        // Listed, but not part of the pass count.
        for (int i = 0; i < 64; i++) begin
            target_hz = 1.38e9 + (1.95e9 - 1.38e9) * (i + 0.37) / 64.0;
            target_count = count_for(target_hz, 9);
            period = div_period(128);
            run_search(target_count, 9, OSC_RUNNING, (i * 0.618 - $floor(i * 0.618)) * period, -1,
                       result, cycles, ended_done, ended_error, ended_busy);
            nearest = nearest_code(target_count, 9);
            distance = result > nearest ? result - nearest : nearest - result;
            sweep_total++;
            if (cycles > max_cycles)
                max_cycles = cycles;
            if (distance > sweep_worst)
                sweep_worst = distance;
            if (!ended_done || distance > 1 || cycles > MAX_CYCLES) begin
                sweep_misses++;
                $display("SWEEP MISS target %0d nearest %0d result %0d cycles %0d", target_count, nearest,
                         result, cycles);
            end
        end
        $display("sweep: %0d targets, %0d misses, worst %0d codes", sweep_total, sweep_misses, sweep_worst);

        // SUMMARY
        $display("ref_cycles = %0d", max_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown_outputs != 0)
            $fatal(1, "band_search bench failed");
        $finish;
    end

endmodule
