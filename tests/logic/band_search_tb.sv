`timescale 1ns/1fs

module band_search_tb;

    localparam real REF_PERIOD = 20.0;  // ns, 50 MHz
    localparam real L_TANK     = 4.5e-9;
    localparam real PI         = 3.14159265358979;
    localparam int  MAX_CYCLES = 4200;
    localparam int  RUN_LIMIT  = 6000;

    // FREQUENCY-LOCKED LOOP
    localparam int  FLL_WINDOW_LOG2 = 12;
    localparam int  FLL_WINDOW      = 4117;     // reference cycles of one DAC window with its wait and collection
    localparam int  BANK_END        = 4186;     // after the bank search, before the first DAC window opens
    localparam int  LOCK_BUDGET     = 100000;
    localparam int  LOCK_RUN_LIMIT  = 120000;
    localparam real TARGET_HZ       = 781250.0; // one count of a 512-cycle window
    localparam real DAC_SETTLE      = 300.0;    // ns

    // Fine range of a table made from a one-dimensional one: f(code) (1 + r (0.5 - s(dac))), r in
    // bank steps of that code, s a tanh from 0 at DAC code 0 to 1 at 256.
    localparam real FINE_STEPS = 2.8;
    localparam real FINE_WIDTH = 96.0;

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
    logic        track = 1'b0;
    logic [7:0]  code;
    logic [7:0]  dac;
    logic        busy;
    logic        done;
    logic        error;
    logic        locked;
    logic        limit;

    band_search dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .track(track), .clk_div(clk_div),
        .window_log2(window_log2), .target(target),
        .code(code), .dac(dac), .busy(busy), .done(done), .error(error),
        .locked(locked), .limit(limit)
    );

    bit ref_on = 1'b1;
    always #(REF_PERIOD / 2.0) if (ref_on) clk_ref = ~clk_ref;

    // BEHAVIOURAL OSCILLATOR AND DIVIDER
    real freq [0:255];                  // Hz, tank frequency per code, as the oscillator runs
    real model_freq [0:255];            // Hz, the model's tuning table
    bit  osc_on = 1'b0;
    bit  osc_running = 1'b0;
    real osc_first_edge = 0.0;          // ns after osc_on

    // MACRO'S ANALOG SIDE
    // With fll low the varactors follow the vtune pin, given here as the DAC code of the same voltage.
    real        table2d [0:65535];          // Hz, [code * 256 + dac]
    bit         two_d = 1'b0;               // the oscillator reads table2d, else freq with the fine shape
    bit         loaded_2d = 1'b0;
    real        fine_shape [0:255];
    bit         fll = 1'b1;
    int         vtune_code = 128;
    real        drift = 1.0;                // temperature or supply, as a factor on f
    logic [7:0] dac_settled = 8'd128;
    real        dac_moved = 0.0;            // ns, last change of the DAC code

    always @(dac)
        if ((^dac) !== 1'bx) begin
            dac_moved = $realtime;
            dac_settled <= #(DAC_SETTLE) dac;
        end

    function automatic real tank_frequency(input int c, input int d);
        real step;
        if (two_d)
            return table2d[c * 256 + d];
        step = c < 255 ? (freq[c] - freq[c + 1]) / freq[c] : (freq[254] - freq[255]) / freq[254];
        return freq[c] * (1.0 + FINE_STEPS * step * (0.5 - fine_shape[d]));
    endfunction

    function automatic real osc_frequency();
        return tank_frequency(code, fll ? dac_settled : vtune_code) * drift;
    endfunction

    initial
        for (int d = 0; d < 256; d++)
            fine_shape[d] = 0.5 + 0.5 * $tanh((d - 128.0) / FINE_WIDTH) / $tanh(128.0 / FINE_WIDTH);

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
                next_edge = next_edge + 8.0e9 / osc_frequency();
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

    // Lines of "code dac frequency_hz", code-major; the bank search alone sees the DAC at 128.
    task automatic load_table2d(input string path);
        int    fd, read_code, read_dac, rows;
        real   value;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "table %s: cannot open", path);
        rows = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%d %d %f", read_code, read_dac, value) != 3)
                $fatal(1, "table %s: unreadable line: %s", path, line);
            if (rows > 65535 || read_code != rows / 256 || read_dac != rows % 256)
                $fatal(1, "table %s: code %0d dac %0d where code %0d dac %0d was expected",
                       path, read_code, read_dac, rows / 256, rows % 256);
            if (!(value > 1.0e8 && value < 1.0e10))
                $fatal(1, "table %s: code %0d dac %0d has frequency %e Hz", path, read_code, read_dac, value);
            table2d[rows] = value;
            rows++;
        end
        $fclose(fd);
        if (rows != 65536)
            $fatal(1, "table %s: %0d pairs, 65536 expected", path, rows);
        for (int c = 0; c < 256; c++)
            model_freq[c] = table2d[c * 256 + 128];
        loaded_2d = 1'b1;
    endtask

    // The shaped tables and the model's agree at DAC code 128, so the bank search sees the same tank.
    task automatic use_model_table();
        for (int c = 0; c < 256; c++)
            freq[c] = model_freq[c];
        two_d = 1'b0;
    endtask

    task automatic use_fll_table();
        use_model_table();
        two_d = loaded_2d;
        drift = 1.0;
        fll = 1'b1;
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

    // Exact count of a DAC window at the present drift.
    function automatic real fll_count(input int c, input int d);
        return 2.0 * tank_frequency(c, d) * drift / 16.0 * (1 << FLL_WINDOW_LOG2) * REF_PERIOD * 1.0e-9;
    endfunction

    function automatic real lock_error(input int target_count);
        return fll_count(code, dac) - 8.0 * target_count;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // UNKNOWN-OUTPUT MONITOR
    // Icarus 13 returns true from $isunknown on known vectors, so an XOR reduction is used.
    function automatic bit outputs_unknown();
        return (^{code, dac, busy, done, error, locked, limit}) === 1'bx;
    endfunction

    int unknown_outputs = 0;
    bit reset_applied = 1'b0;
    bit recording = 1'b1;               // low while a shard other than 0 runs the start-up checks

    always @(code or dac or busy or done or error or locked or limit or posedge clk_ref)
        if (reset_applied && recording && outputs_unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN at %.3f ns: code %b dac %b busy %b done %b error %b locked %b limit %b",
                         $realtime, code, dac, busy, done, error, locked, limit);
        end

    function automatic bit outputs_reset();
        return !outputs_unknown() && code == 8'd0 && dac == 8'd128 && !busy && !done && !error && !locked && !limit;
    endfunction

    // With track low the DAC must sit at mid-scale and the loop's flags low, as before the FLL.
    bit track_low_only = 1'b0;
    int track_low_moves = 0;

    always @(dac or locked or limit)
        if (track_low_only && reset_applied && recording && (dac !== 8'd128 || locked !== 1'b0 || limit !== 1'b0)) begin
            track_low_moves++;
            if (track_low_moves <= 10)
                $display("TRACK LOW at %.3f ns: dac %b locked %b limit %b", $realtime, dac, locked, limit);
        end

    // RESULTS
    int passed = 0;
    int failed = 0;
    int max_cycles = 0;
    int max_lock_cycles = 0;

    task automatic record(input string name, input bit ok, input string detail);
        if (!recording)
            return;
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("MISS %s: %s", name, detail);
        end
    endtask

    // SHARDS
    // With +shard=K +shards=N a run takes the cases of the list whose running index is K modulo N.
    int shard = 0;
    int shards = 1;
    int case_limit = -1;                // with +cases=M the list stops after M cases
    int case_index = 0;
    bit settle_dac = 1'b0;

    function automatic bit listed(input int index);
        return case_limit < 0 || index < case_limit;
    endfunction

    function automatic bit take_case();
        bit owned;
        owned = listed(case_index) && case_index % shards == shard;
        case_index++;
        return owned;
    endfunction

    // In the case list, reset is held until the DAC's output is back at mid-scale, so that no case
    // starts on the DAC code that the case before it left. The target lists keep the short reset
    // that their figures were taken with.
    task automatic hold_for_dac();
        while (settle_dac && $realtime <= dac_moved + DAC_SETTLE)
            @(negedge clk_ref);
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
        hold_for_dac();
        target = target_count[12:0];
        window_log2 = log2_window[3:0];
        track = 1'b0;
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

    // FLL RUNS
    // Every wait of an FLL run goes through tick, which counts reference cycles from the edge that
    // samples start and watches the DAC, the code and the first rise of locked.
    int         run_cycle = 0;
    int         lock_cycle = -1;
    int         dac_moves = 0;
    int         code_moves = 0;
    logic [7:0] last_dac;
    logic [7:0] last_code;
    logic       last_gate = 1'b0;
    int         trace_fd = 0;           // open while one lock is traced

    task automatic tick();
        bit moved, window_end;
        @(posedge clk_ref);
        #1;
        run_cycle++;
        moved = dac !== last_dac || code !== last_code;
        window_end = last_gate === 1'b1 && dut.gate === 1'b0;
        if (dac !== last_dac)
            dac_moves++;
        if (code !== last_code)
            code_moves++;
        last_dac = dac;
        last_code = code;
        last_gate = dut.gate;
        if (locked && lock_cycle < 0)
            lock_cycle = run_cycle;
        if (trace_fd != 0 && (moved || window_end))
            $fdisplay(trace_fd, "%0d %0d %0d %.6e", run_cycle, code, dac, tank_frequency(code, dac) * drift);
    endtask

    task automatic mark();
        dac_moves = 0;
        code_moves = 0;
        last_dac = dac;
        last_code = code;
    endtask

    task automatic run_to(input int cycle);
        while (run_cycle < cycle)
            tick();
    endtask

    task automatic run_windows(input int windows);
        run_to(run_cycle + windows * FLL_WINDOW);
    endtask

    task automatic run_until_locked(input int limit_cycle);
        while (!locked && !error && run_cycle < limit_cycle)
            tick();
    endtask

    task automatic fll_start(input int target_count, input real first_edge, input bit track_level);
        osc_on = 1'b0;
        wait (!osc_running);

        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (2) @(negedge clk_ref);
        hold_for_dac();
        target = target_count[12:0];
        window_log2 = 4'd9;
        track = track_level;
        use_fll_table();
        vtune_code = 128;
        rst_n = 1'b1;
        osc_first_edge = first_edge;
        osc_on = 1'b1;
        repeat (10) @(negedge clk_ref);

        start = 1'b1;
        run_cycle = 0;
        lock_cycle = -1;
        mark();
        tick();
        start = 1'b0;
    endtask

    // Reset asserted between clock edges must clear every output at once.
    task automatic reset_check(input string name);
        string prior;
        @(posedge clk_ref);
        #7;
        prior = $sformatf("code %0d dac %0d busy %b done %b error %b locked %b limit %b",
                           code, dac, busy, done, error, locked, limit);
        rst_n = 1'b0;
        #1;
        record(name, outputs_reset(),
               $sformatf("before: %s; after: code %b dac %b busy %b done %b error %b locked %b limit %b",
                         prior, code, dac, busy, done, error, locked, limit));
        osc_on = 1'b0;
        #100;
        rst_n = 1'b1;
        track = 1'b0;
        ref_on = 1'b1;
    endtask

    // Target half a bank step below code c at DAC code 128, so the bank search ends on c.
    // Code 255 has no code below it, so its step is taken as the one above it.
    function automatic int mid_target(input int c);
        real next_count;
        next_count = c < 255 ? exact_count(c + 1, 9) : 2.0 * exact_count(255, 9) - exact_count(254, 9);
        return $rtoi((exact_count(c, 9) + next_count) / 2.0 + 0.5);
    endfunction

    function automatic string lock_text(input int target_count);
        return $sformatf("target %0d code %0d dac %0d error %.2f counts lock cycle %0d locked %b limit %b done %b busy %b error %b",
                         target_count, code, dac, lock_error(target_count), lock_cycle, locked, limit, done, busy, error);
    endfunction

    function automatic bit lock_good(input int target_count);
        return locked && !limit && done && busy && !error && magnitude(lock_error(target_count)) < 2.0;
    endfunction

    // Lock, then hold on a steady oscillator: a lock whose exact count lies within one of the
    // target must not move, and one between one and two may move once to a better code.
    task automatic expect_lock(input string name, input int target_count, input real first_edge,
                               input int hold_windows);
        bit  ok;
        real first_error;
        fll_start(target_count, first_edge, 1'b1);
        run_until_locked(LOCK_RUN_LIMIT);
        first_error = lock_error(target_count);
        ok = lock_cycle > 0 && lock_cycle <= LOCK_BUDGET && lock_good(target_count);
        if (lock_cycle > max_lock_cycles)
            max_lock_cycles = lock_cycle;
        if (lock_cycle < 0)
            max_lock_cycles = LOCK_RUN_LIMIT;
        record(name, ok, lock_text(target_count));
        if (hold_windows > 0) begin
            mark();
            run_windows(hold_windows);
            record({name, "_hold"}, lock_good(target_count) && code_moves == 0 &&
                   (dac_moves == 0 || (dac_moves == 1 && magnitude(first_error) >= 0.98)),
                   $sformatf("%0d windows: dac moves %0d code moves %0d, first error %.2f, now %s",
                             hold_windows, dac_moves, code_moves, first_error, lock_text(target_count)));
        end
    endtask

    // The oscillator moves by a factor as the DAC search begins, so that the search ends outside a
    // guard; the bank must step once toward the target and the second search must lock.
    task automatic expect_restep(input string name, input int c, input int direction, input int second_dac,
                                 input real first_edge);
        int  target_count, bank_code;
        real target_frequency;
        bit  ok;
        target_count = mid_target(c);
        target_frequency = target_count * TARGET_HZ;
        fll_start(target_count, first_edge, 1'b1);
        run_to(BANK_END);
        bank_code = code;
        mark();
        // The second search lands on second_dac of the next code.
        drift = target_frequency / tank_frequency(c + direction, second_dac);
        run_until_locked(LOCK_RUN_LIMIT);
        ok = bank_code == c && code == c + direction && code_moves == 1 &&
             lock_cycle > 0 && lock_cycle <= LOCK_BUDGET && lock_good(target_count);
        if (lock_cycle > max_lock_cycles)
            max_lock_cycles = lock_cycle;
        if (lock_cycle < 0)
            max_lock_cycles = LOCK_RUN_LIMIT;
        record(name, ok, $sformatf("bank search %0d, code moves %0d after it, drift %.5f: %s",
                                   bank_code, code_moves, drift, lock_text(target_count)));
    endtask

    // A slow drift up and then down; tracking must follow with the DAC and lock again.
    task automatic expect_tracking(input string name, input int target_count, input real first_edge);
        int  locked_dac, high_dac;
        real step;
        bit  ok;
        fll_start(target_count, first_edge, 1'b1);
        run_until_locked(LOCK_RUN_LIMIT);
        locked_dac = dac;
        step = (freq[code] - freq[code + 1]) / freq[code];
        for (int i = 1; i <= 4; i++) begin
            drift = 1.0 + 0.025 * i * step;
            run_windows(1);
        end
        run_windows(10);
        // A step in the last window holds locked low until the next window, so one more is allowed.
        run_until_locked(run_cycle + FLL_WINDOW + 100);
        high_dac = dac;
        ok = lock_good(target_count) && high_dac >= locked_dac + 3;
        record({name, "_up"}, ok, $sformatf("locked at dac %0d, after f rose 0.1 steps dac %0d: %s",
                                            locked_dac, high_dac, lock_text(target_count)));
        for (int i = 1; i <= 8; i++) begin
            drift = 1.0 + (0.1 - 0.025 * i) * step;
            run_windows(1);
        end
        run_windows(12);
        run_until_locked(run_cycle + FLL_WINDOW + 100);
        ok = lock_good(target_count) && dac + 3 <= locked_dac && !limit;
        record({name, "_down"}, ok, $sformatf("locked at dac %0d, after f fell 0.1 steps below dac %0d: %s",
                                              locked_dac, dac, lock_text(target_count)));
    endtask

    // A target beyond the band: the DAC must stop at its end with limit high, and limit must fall
    // once the oscillator moves so that a window no longer asks to go past the end.
    task automatic expect_end(input string name, input bit above_band, input real first_edge);
        int  target_count, end_code, end_dac, back_dac, inward;
        bit  ok;
        use_fll_table();
        end_code = above_band ? 0 : 255;
        end_dac = above_band ? 0 : 255;
        inward = above_band ? 1 : -1;

        // The tuning curve is flat near the DAC ends, so a fixed number of codes can stay inside the
        // lock band. The drift moves the target onto the first code three counts in from the end.
        back_dac = end_dac;
        while (back_dac != 128 && magnitude(fll_count(end_code, back_dac) - fll_count(end_code, end_dac)) < 3.0)
            back_dac += inward;
        target_count = above_band ? $rtoi(fll_count(0, 0) / 8.0) + 2 : $rtoi(fll_count(255, 255) / 8.0) - 2;
        fll_start(target_count, first_edge, 1'b1);
        run_to(BANK_END + 9 * FLL_WINDOW);
        ok = code == end_code && dac == end_dac && limit && !locked && done && busy && !error;
        record({name, "_limit"}, ok, lock_text(target_count));
        mark();
        run_windows(3);
        ok = dac_moves == 0 && code_moves == 0 && limit && !locked;
        record({name, "_held"}, ok, $sformatf("3 windows at the end: dac moves %0d, %s", dac_moves, lock_text(target_count)));
        drift = target_count * TARGET_HZ / tank_frequency(end_code, back_dac);
        run_windows(inward * (back_dac - end_dac) + 8);
        // The first code inside the band can sit at its edge, where the window's phase reads the
        // count two away and the loop takes one more step; allow a few windows for it.
        for (int extra = 0; extra < 4 && !locked; extra++)
            run_windows(1);
        record({name, "_back"}, lock_good(target_count) && dac != end_dac,
               $sformatf("drift %.5f toward dac %0d: %s", drift, back_dac, lock_text(target_count)));
    endtask

    // The divided clock stops; the run must end in error with locked low.
    task automatic expect_div_stop(input string name, input int target_count, input real first_edge,
                                   input int stop_cycle, input bit wait_for_lock, input bit after_dac_move);
        int stopped;
        fll_start(target_count, first_edge, 1'b1);
        if (wait_for_lock) begin
            run_until_locked(LOCK_RUN_LIMIT);
            run_windows(1);
        end
        run_to(stop_cycle);
        if (after_dac_move) begin
            mark();
            while (dac_moves == 0 && run_cycle < stop_cycle + 2 * FLL_WINDOW)
                tick();
            repeat (5) tick();
        end
        stopped = run_cycle;
        osc_on = 1'b0;
        while (!error && run_cycle < stopped + 2 * FLL_WINDOW + 100)
            tick();
        record(name, error && !locked && !busy && !done,
               $sformatf("stopped at cycle %0d, %0d cycles to error: %s", stopped, run_cycle - stopped,
                         lock_text(target_count)));
    endtask

    // The reference stops for a microsecond with its clock high or low.
    task automatic expect_ref_stop(input string name, input int target_count, input real first_edge,
                                   input int stop_cycle, input bit wait_for_lock, input bit level, input bit track_level,
                                   input bit error_expected);
        bit was_locked;
        fll_start(target_count, first_edge, track_level);
        if (wait_for_lock)
            run_until_locked(LOCK_RUN_LIMIT);
        run_to(stop_cycle);
        was_locked = locked;
        @(posedge clk_ref);
        #(level ? 3.0 : 13.0);
        ref_on = 1'b0;
        #1000;
        ref_on = 1'b1;
        repeat (8) tick();
        if (error_expected)
            record(name, error && !locked && !busy && !done,
                   $sformatf("locked before %b: %s", was_locked, lock_text(target_count)));
        else
            record(name, !error && done,
                   $sformatf("after a stop with track low: %s", lock_text(target_count)));
    endtask

    // FLL TARGET LIST
    // Lines of "target_count first_edge_ns"; each lock is printed for the caller to judge.
    // With +fll_trace=FILE the first lock writes "cycle code dac frequency_hz" at every change of
    // code or DAC and at every window end.
    task automatic run_fll_list(input string path);
        int    fd, target_count, locks;
        real   first_edge;
        string line, trace_path;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "FLL targets %s: cannot open", path);
        if ($value$plusargs("fll_trace=%s", trace_path)) begin
            if (!loaded_2d)
                $fatal(1, "FLL trace %s: needs +table2d", trace_path);
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0)
                $fatal(1, "FLL trace %s: cannot open", trace_path);
            $fdisplay(trace_fd, "# cycle code dac frequency_hz");
        end
        locks = 0;
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%d %f", target_count, first_edge) != 2)
                $fatal(1, "FLL targets %s: unreadable line: %s", path, line);
            if (target_count < 0 || target_count > 8191)
                $fatal(1, "FLL targets %s: target %0d does not fit 13 bits", path, target_count);
            fll_start(target_count, first_edge, 1'b1);
            run_until_locked(LOCK_RUN_LIMIT);
            if (trace_fd != 0) begin
                $fclose(trace_fd);
                trace_fd = 0;
            end
            $display("lock %0d target %0d code %0d dac %0d cycles %0d locked %0b limit %0b",
                     locks, target_count, code, dac, lock_cycle > 0 ? lock_cycle : LOCK_RUN_LIMIT, locked, limit);
            locks++;
        end
        $fclose(fd);
        $display("locks = %0d", locks);
        $display("unknown_outputs = %0d", unknown_outputs);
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
        int    guard_low, guard_high, lock_dac;
        bit    ok;

        if ($value$plusargs("table2d=%s", table_path))
            load_table2d(table_path);
        else if ($value$plusargs("table=%s", table_path))
            load_table(table_path);
        else
            $fatal(1, "no tuning table: give +table=FILE or +table2d=FILE");
        use_model_table();
        guard_low = dut.GUARD_LOW;
        guard_high = dut.GUARD_HIGH;

        void'($value$plusargs("shard=%d", shard));
        void'($value$plusargs("shards=%d", shards));
        if ($value$plusargs("cases=%d", case_limit) && case_limit < 1)
            $fatal(1, "+cases=%0d: at least one case must run", case_limit);
        if (shards < 1 || shard < 0 || shard >= shards)
            $fatal(1, "+shard=%0d +shards=%0d: the shard must lie in 0 to shards - 1", shard, shards);
        if ((shards > 1 || case_limit > 0) && ($test$plusargs("targets=") || $test$plusargs("fll_targets=")))
            $fatal(1, "+shard, +shards and +cases apply to the case list, not to a target list");

        // Every shard runs the start-up checks, because the first case of each rests on them, but
        // only shard 0 records them.
        recording = shard == 0;

        // RESET
        #2;
        rst_n = 1'b0;
        #1;
        reset_applied = 1'b1;
        record("reset_async", outputs_reset(),
               $sformatf("before any clock edge: code %b dac %b busy %b done %b error %b locked %b limit %b",
                         code, dac, busy, done, error, locked, limit));
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        record("reset_release", outputs_reset(),
               $sformatf("after release: code %b dac %b busy %b done %b error %b locked %b limit %b",
                         code, dac, busy, done, error, locked, limit));

        if ($value$plusargs("fll_targets=%s", targets_path)) begin
            run_fll_list(targets_path);
            $finish;
        end
        if ($test$plusargs("fll_trace="))
            $fatal(1, "+fll_trace needs +fll_targets");
        if ($value$plusargs("targets=%s", targets_path)) begin
            track_low_only = 1'b1;
            run_list(targets_path);
            $finish;
        end
        track_low_only = 1'b1;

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

        // CASE LIST
        // A skipped case costs no time, so everything between the cases (the frequency tables and
        // the modes) is set up in every shard.
        recording = 1'b1;
        settle_dac = 1'b1;

        // MODEL TABLE
        // Targets spread over the band, each with its own window phase.
        for (int i = 0; i < 64; i++) begin
            target_hz = 1.40e9 + 0.50e9 * (i + 0.5) / 64.0;
            period = div_period(nearest_code(count_for(target_hz, 9), 9));
            if (take_case())
                expect_near($sformatf("model_%0dMHz", $rtoi(target_hz / 1.0e6)), count_for(target_hz, 9), 9,
                            OSC_RUNNING, 0.25 + (i * 0.618 - $floor(i * 0.618)) * period);
        end
        if (take_case())
            expect_near("model_code0_edge", $rtoi(exact_count(0, 9)), 9, OSC_RUNNING, 3.0);
        if (take_case())
            expect_near("model_above_band", $rtoi(exact_count(0, 9)) + 40, 9, OSC_RUNNING, 3.0);
        if (take_case())
            expect_near("model_below_band", $rtoi(exact_count(255, 9)) - 40, 9, OSC_RUNNING, 3.0);

        // LONGEST PATH
        // Every bit kept, so every window runs at the lowest frequencies; the phase sweep finds the
        // slowest return of the window-done toggles.
        period = div_period(255);
        for (int phase = 0; phase < 64; phase++)
            if (take_case())
                expect_longest($sformatf("longest_model_phase%0d", phase), 0.1 + phase * period / 64.0);

        table_by_ends(F_WIDEST_TOP, F_WIDEST_BOTTOM);
        period = div_period(255);
        for (int phase = 0; phase < 32; phase++)
            if (take_case())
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
                    if (take_case())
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
            if (take_case())
                expect_near($sformatf("odd_%0d_phase%0d", target_count, phase),
                            target_count, 9, OSC_RUNNING, 0.25 + phase * period / 32.0);

        table_by_step(250, (1793 + 0.9) / count_scale, 1.1 / count_scale);
        period = div_period(250);
        for (int phase = 0; phase < 16; phase++)
            if (take_case())
                expect_near($sformatf("step_1p1_odd_1793_phase%0d", phase),
                            1793, 9, OSC_RUNNING, 0.25 + phase * period / 16.0);

        // START WITH EN
        use_model_table();
        period = div_period(128);
        for (int phase = 0; phase < 4; phase++)
            if (take_case())
                expect_near($sformatf("start_with_en_phase%0d", phase),
                            count_for(1.65e9, 9), 9, OSC_WITH_EN, phase * period / 4.0);

        // SHORT WINDOW
        // With 16-cycle windows only the first two decisions are resolved.
        if (take_case()) begin
            run_search(count_for(1.65e9, 4), 4, OSC_RUNNING, 3.0, -1,
                       result, cycles, ended_done, ended_error, ended_busy);
            nearest = nearest_code(count_for(1.65e9, 4), 4);
            record("window16_first_two", ended_done && !ended_error && result[7:6] == nearest[7:6],
                   $sformatf("nearest %0d result %0d cycles %0d", nearest, result, cycles));
        end

        // STOPPED DIVIDED CLOCK
        if (take_case())
            expect_error("clk_div_held_low", count_for(1.65e9, 9), OSC_NEVER, -1);
        if (take_case())
            expect_error("clk_div_stops_in_window3", count_for(1.65e9, 9), OSC_RUNNING, 1300);
        if (take_case())
            expect_error("clk_div_stops_in_wait", count_for(1.65e9, 9), OSC_RUNNING, 538);
        if (take_case())
            expect_error("clk_div_stops_in_last_window", count_for(1.65e9, 9), OSC_RUNNING, 3900);

        // The owner of this check cannot see the other shards' cases, so a shard that does not own
        // it still records a miss when its own cases moved the DAC.
        if (take_case() || (listed(case_index - 1) && track_low_moves > 0))
            record("track_low_dac_at_mid_scale", track_low_moves == 0,
                   $sformatf("%0d changes of dac, locked or limit with track low", track_low_moves));
        track_low_only = 1'b0;

        // FLL ON THE MODEL TABLE
        // Targets spread over the band, each with its own window phase, each held for three windows.
        use_fll_table();
        for (int i = 0; i < 24; i++) begin
            target_hz = 1.40e9 + 0.50e9 * (i + 0.5) / 24.0;
            target_count = count_for(target_hz, 9);
            period = div_period(nearest_code(target_count, 9));
            if (take_case())
                expect_lock($sformatf("fll_%0dMHz", $rtoi(target_hz / 1.0e6)), target_count,
                            0.25 + (i * 0.618 - $floor(i * 0.618)) * period, 3);
        end

        // Beside the major carry and next to each end of the band.
        for (int i = 0; i < 6; i++) begin
            int c;
            c = i < 2 ? 126 + i : (i < 4 ? i - 2 : 250 + i);
            period = div_period(c);
            if (take_case())
                expect_lock($sformatf("fll_mid_code%0d", c), mid_target(c), 0.4 + i * period / 6.0, 0);
        end

        // RE-STEP
        // Each guard at three codes, the window's phase swept.
        for (int i = 0; i < 3; i++) begin
            int c;
            c = i == 0 ? 20 : (i == 1 ? 127 : 220);
            period = div_period(c);
            for (int phase = 0; phase < 2; phase++) begin
                if (take_case())
                    expect_restep($sformatf("restep_high_code%0d_phase%0d", c, phase), c, 1,
                                  (guard_low + guard_high) / 2, 0.3 + phase * period / 2.0);
                if (take_case())
                    expect_restep($sformatf("restep_low_code%0d_phase%0d", c, phase), c, -1,
                                  (guard_low + guard_high) / 2, 0.3 + (phase + 0.5) * period / 2.0);
            end
        end
        // The second search ends outside the guard too, and the bank must not step again.
        if (take_case())
            expect_restep("restep_once_high", 127, 1, guard_high + 30, 1.1);
        if (take_case())
            expect_restep("restep_once_low", 127, -1, guard_low - 30, 1.7);

        // RESET IN EVERY STATE
        if (take_case()) begin
            fll_start(count_for(1.65e9, 9), 2.0, 1'b1);
            run_to(2000);
            reset_check("reset_fll_bank_search");
        end
        if (take_case()) begin
            fll_start(count_for(1.65e9, 9), 2.0, 1'b1);
            run_to(10000);
            reset_check("reset_dac_window");
        end
        if (take_case()) begin
            fll_start(count_for(1.65e9, 9), 2.0, 1'b1);
            run_to(BANK_END);
            mark();
            while (dac_moves == 0 && run_cycle < BANK_END + 2 * FLL_WINDOW)
                tick();
            repeat (6) tick();
            reset_check("reset_dac_wait");
        end
        if (take_case()) begin
            expect_restep("restep_before_reset", 127, 1, (guard_low + guard_high) / 2, 2.2);
            reset_check("reset_tracking_locked");
        end
        if (take_case()) begin
            fll_start(mid_target(127), 2.0, 1'b1);
            run_to(BANK_END);
            drift = mid_target(127) * TARGET_HZ / tank_frequency(128, (guard_low + guard_high) / 2);
            mark();
            while (code_moves == 0 && run_cycle < BANK_END + 10 * FLL_WINDOW)
                tick();
            run_to(run_cycle + 3 * FLL_WINDOW);
            reset_check("reset_second_dac_search");
        end

        // TRACKING
        if (take_case())
            expect_tracking("tracking_1500MHz", count_for(1.50e9, 9), 1.3);
        if (take_case())
            expect_tracking("tracking_1800MHz", count_for(1.80e9, 9), 3.1);

        // DAC ENDS
        if (take_case()) begin
            expect_end("end_above_band", 1'b1, 0.7);
            reset_check("reset_at_limit_low_end");
        end
        if (take_case()) begin
            expect_end("end_below_band", 1'b0, 2.9);
            reset_check("reset_at_limit_high_end");
        end

        // TRACK CHANGES
        if (take_case()) begin
            fll_start(count_for(1.65e9, 9), 2.0, 1'b1);
            run_to(12000);
            track = 1'b0;
            repeat (3) tick();
            ok = !busy && done && !locked && !error;
            mark();
            run_windows(3);
            record("track_falls_in_dac_search", ok && dac_moves == 0 && code_moves == 0 && !busy,
                   $sformatf("dac moves %0d code moves %0d: %s", dac_moves, code_moves, lock_text(count_for(1.65e9, 9))));
            reset_check("reset_stopped_by_track");
        end

        if (take_case()) begin
            fll_start(count_for(1.55e9, 9), 2.6, 1'b1);
            run_until_locked(LOCK_RUN_LIMIT);
            ok = locked;
            track = 1'b0;
            repeat (2) tick();
            ok = ok && !locked && !busy && done && !error;
            mark();
            drift = 1.001;
            run_windows(2);
            record("track_falls_when_locked", ok && dac_moves == 0 && code_moves == 0,
                   $sformatf("dac moves %0d with f moved by 0.1%%: %s", dac_moves, lock_text(count_for(1.55e9, 9))));
        end

        if (take_case()) begin
            fll_start(count_for(1.75e9, 9), 0.9, 1'b0);
            run_to(1500);
            track = 1'b1;
            run_until_locked(LOCK_RUN_LIMIT);
            record("track_rises_in_bank_search", lock_good(count_for(1.75e9, 9)) && lock_cycle <= LOCK_BUDGET,
                   lock_text(count_for(1.75e9, 9)));
        end

        if (take_case()) begin
            fll_start(count_for(1.75e9, 9), 0.9, 1'b1);
            run_to(1500);
            track = 1'b0;
            run_to(4300);
            ok = done && !busy && dac == 8'd128 && !locked;
            mark();
            run_windows(2);
            nearest = nearest_code(count_for(1.75e9, 9), 9);
            record("track_falls_in_bank_search", ok && dac_moves == 0 && (code > nearest ? code - nearest : nearest - code) <= 1,
                   $sformatf("nearest %0d: %s", nearest, lock_text(count_for(1.75e9, 9))));

            track = 1'b1;
            mark();
            run_windows(2);
            record("track_rises_when_idle", dac_moves == 0 && !busy && dac == 8'd128 && !locked,
                   $sformatf("dac moves %0d: %s", dac_moves, lock_text(count_for(1.75e9, 9))));
        end

        // FLL PIN
        // With fll low the oscillator follows vtune, so tracking walks to an end; it must come back.
        if (take_case()) begin
            fll_start(count_for(1.70e9, 9), 1.9, 1'b1);
            run_until_locked(LOCK_RUN_LIMIT);
            lock_dac = dac;
            vtune_code = lock_dac + 40 > 255 ? 255 : lock_dac + 40;
            fll = 1'b0;
            run_windows(lock_dac + 6);
            record("fll_low_walks_to_end", limit && !locked && dac == 8'd0 && busy && !error,
                   $sformatf("locked at dac %0d, vtune as dac %0d: %s", lock_dac, vtune_code, lock_text(count_for(1.70e9, 9))));
            fll = 1'b1;
            run_windows(lock_dac + 10);
            record("fll_high_recovers", lock_good(count_for(1.70e9, 9)),
                   $sformatf("locked first at dac %0d: %s", lock_dac, lock_text(count_for(1.70e9, 9))));
        end

        // STOPPED CLOCKS
        for (int phase = 0; phase < 4; phase++) begin
            period = div_period(nearest_code(count_for(1.65e9, 9), 9));
            if (take_case())
                expect_div_stop($sformatf("fll_div_stops_in_dac_window_phase%0d", phase), count_for(1.65e9, 9),
                                0.3 + phase * period / 4.0, 10000 + 37 * phase, 1'b0, 1'b0);
            if (take_case())
                expect_div_stop($sformatf("fll_div_stops_in_dac_wait_phase%0d", phase), count_for(1.65e9, 9),
                                0.3 + phase * period / 4.0, BANK_END, 1'b0, 1'b1);
            if (take_case()) begin
                expect_div_stop($sformatf("fll_div_stops_when_locked_phase%0d", phase), count_for(1.65e9, 9),
                                0.3 + phase * period / 4.0, 0, 1'b1, 1'b0);
                // The last of these runs leaves error high for the reset check.
                if (phase == 3)
                    reset_check("reset_after_error");
            end
        end
        for (int phase = 0; phase < 2; phase++) begin
            period = div_period(nearest_code(count_for(1.60e9, 9), 9));
            if (take_case())
                expect_ref_stop($sformatf("fll_ref_stops_in_dac_search_%s", phase ? "high" : "low"), count_for(1.60e9, 9),
                                0.5 + phase * period / 2.0, 15000, 1'b0, phase, 1'b1, 1'b1);
            if (take_case())
                expect_ref_stop($sformatf("fll_ref_stops_when_locked_%s", phase ? "high" : "low"), count_for(1.60e9, 9),
                                0.5 + phase * period / 2.0, 0, 1'b1, phase, 1'b1, 1'b1);
        end
        if (take_case())
            expect_ref_stop("ref_stops_after_plain_search", count_for(1.60e9, 9), 0.5, 4300, 1'b0, 1'b1, 1'b0, 1'b0);

        // SUMMARY
        $display("lock_cycles = %0d", max_lock_cycles);
        $display("ref_cycles = %0d", max_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
