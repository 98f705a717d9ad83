`timescale 1ns/1fs

module band_search_tb;

    localparam real REF_PERIOD = 20.0;  // ns, 50 MHz
    localparam real L_TANK     = 4.5e-9;
    localparam real PI         = 3.14159265358979;
    localparam int  MAX_CYCLES = 4200;
    localparam int  RUN_LIMIT  = 6000;

    // Widest tuning range that the freq bench has shown at any corner and vtune end.
    localparam real F_WIDEST_TOP    = 2.22e9;
    localparam real F_WIDEST_BOTTOM = 1.13e9;

    localparam int OSC_RUNNING = 0;
    localparam int OSC_WITH_EN = 1;
    localparam int OSC_NEVER   = 2;

    // Reset is asserted by an edge after time 0, because a level held from time 0 gives no reset edge.
    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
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
    real freq [0:255];                  // Hz, tank frequency per code, as the oscillator runs
    real model_freq [0:255];            // Hz, the model's tuning table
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
    // Lines of "code frequency_hz", code 0 first; lines starting with # are comments.
    task automatic load_table(input string path);
        int    fd, read_code, rows;
        real   value;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "table %s: cannot open", path);
        rows = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%d %f", read_code, value) != 2)
                $fatal(1, "table %s: unreadable line: %s", path, line);
            if (rows > 255 || read_code != rows)
                $fatal(1, "table %s: code %0d where code %0d was expected", path, read_code, rows);
            if (!(value > 1.0e8 && value < 1.0e10))
                $fatal(1, "table %s: code %0d has frequency %e Hz", path, read_code, value);
            model_freq[rows] = value;
            rows++;
        end
        $fclose(fd);
        if (rows != 256)
            $fatal(1, "table %s: %0d codes, 256 expected", path, rows);
    endtask

    task automatic use_model_table();
        for (int c = 0; c < 256; c++)
            freq[c] = model_freq[c];
    endtask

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

    function automatic int lowest_count(input int log2_window);
        real lowest;
        lowest = exact_count(0, log2_window);
        for (int c = 1; c < 256; c++)
            if (exact_count(c, log2_window) < lowest)
                lowest = exact_count(c, log2_window);
        return $rtoi(lowest);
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

        // Cycles count from the edge that samples start to the edge at which done or error is seen.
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

    // Search expected to keep every bit, so it ends at code 255 on the longest path.
    task automatic expect_longest(input string name, input real first_edge);
        int result, cycles, target_count;
        bit ended_done, ended_error, ended_busy;
        target_count = lowest_count(9) - 1;
        run_search(target_count, 9, OSC_RUNNING, first_edge, -1,
                   result, cycles, ended_done, ended_error, ended_busy);
        if (cycles > max_cycles)
            max_cycles = cycles;
        record(name, ended_done && !ended_error && result == 255 && cycles <= MAX_CYCLES,
               $sformatf("target %0d first edge %.3f ns result %0d cycles %0d done %0b error %0b",
                         target_count, first_edge, result, cycles, ended_done, ended_error));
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

    // TARGET LIST
    // Lines of "target_count first_edge_ns"; each search is printed for the caller to judge.
    task automatic run_list(input string path);
        int    fd, target_count, result, cycles, searches;
        real   first_edge;
        bit    ended_done, ended_error, ended_busy;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "targets %s: cannot open", path);
        searches = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%d %f", target_count, first_edge) != 2)
                $fatal(1, "targets %s: unreadable line: %s", path, line);
            if (target_count < 0 || target_count > 8191)
                $fatal(1, "targets %s: target %0d does not fit 13 bits", path, target_count);
            run_search(target_count, 9, OSC_RUNNING, first_edge, -1,
                       result, cycles, ended_done, ended_error, ended_busy);
            $display("search %0d target %0d first_edge_ns %.4f code %0d cycles %0d done %0b error %0b",
                     searches, target_count, first_edge, result, cycles, ended_done, ended_error);
            searches++;
        end
        $fclose(fd);
        $display("searches = %0d", searches);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    // STIMULUS
    initial begin : cases
        int    target_count, result, cycles, nearest;
        bit    ended_done, ended_error, ended_busy, was_busy;
        real   period, target_hz, count_scale;
        string table_path, targets_path;

        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no tuning table: give +table=FILE");
        load_table(table_path);
        use_model_table();

        // RESET
        #2;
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

        if ($value$plusargs("targets=%s", targets_path)) begin
            run_list(targets_path);
            $finish;
        end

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

        // MODEL TABLE
        // Targets spread over the band, each with its own window phase.
        for (int i = 0; i < 64; i++) begin
            target_hz = 1.40e9 + 0.50e9 * (i + 0.5) / 64.0;
            period = div_period(nearest_code(count_for(target_hz, 9), 9));
            expect_near($sformatf("model_%0dMHz", $rtoi(target_hz / 1.0e6)), count_for(target_hz, 9), 9,
                        OSC_RUNNING, 0.25 + (i * 0.618 - $floor(i * 0.618)) * period);
        end
        expect_near("model_code0_edge", $rtoi(exact_count(0, 9)), 9, OSC_RUNNING, 3.0);
        expect_near("model_above_band", $rtoi(exact_count(0, 9)) + 40, 9, OSC_RUNNING, 3.0);
        expect_near("model_below_band", $rtoi(exact_count(255, 9)) - 40, 9, OSC_RUNNING, 3.0);

        // LONGEST PATH
        // Every bit kept, so every window runs at the lowest frequencies; the phase sweep finds the
        // slowest return of the window-done toggles.
        period = div_period(255);
        for (int phase = 0; phase < 64; phase++)
            expect_longest($sformatf("longest_model_phase%0d", phase), 0.1 + phase * period / 64.0);

        table_by_ends(F_WIDEST_TOP, F_WIDEST_BOTTOM);
        period = div_period(255);
        for (int phase = 0; phase < 32; phase++)
            expect_longest($sformatf("longest_widest_phase%0d", phase), 0.1 + phase * period / 32.0);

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

        // SYNCHRONISER PHASES AT ODD TARGETS
        table_by_step(250, 1401.0e6, 1.73e6);
        target_count = count_for(1400.43e6, 9);
        period = div_period(250);
        for (int phase = 0; phase < 32; phase++)
            expect_near($sformatf("odd_%0d_phase%0d", target_count, phase),
                        target_count, 9, OSC_RUNNING, 0.25 + phase * period / 32.0);

        table_by_step(250, (1793 + 0.9) / count_scale, 1.1 / count_scale);
        period = div_period(250);
        for (int phase = 0; phase < 16; phase++)
            expect_near($sformatf("step_1p1_odd_1793_phase%0d", phase),
                        1793, 9, OSC_RUNNING, 0.25 + phase * period / 16.0);

        // START WITH EN
        use_model_table();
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

        // SUMMARY
        $display("ref_cycles = %0d", max_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
