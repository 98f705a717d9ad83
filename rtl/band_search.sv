// Binary search of the bank code on a count of both edges of the divided clock, then an optional frequency-locked loop on the DAC.
`timescale 1ps/1ps

module band_search #(
    parameter logic [7:0] GUARD_LOW  = 8'd87,   // re-step the bank below this DAC code
    parameter logic [7:0] GUARD_HIGH = 8'd169   // and above this one
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        track,
    input  logic        clk_div,
    input  logic [3:0]  window_log2,
    input  logic [12:0] target,
    output logic [7:0]  code,
    output logic [7:0]  dac,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic        locked,
    output logic        limit
);

    // The first wait covers oscillator start-up, because start may rise with en.
    localparam logic [17:0] FIRST_WAIT = 18'd20;
    localparam logic [17:0] NEXT_WAIT  = 18'd4;
    localparam logic [17:0] DAC_WAIT   = 18'd16;  // the DAC settles in 320 ns
    localparam logic [17:0] TIMEOUT    = 18'd8;
    localparam logic [7:0]  MID_SCALE  = 8'h80;

    // 15 divided-clock rises without a reference edge. The reference toggles the heartbeat every
    // 20 ns and div16 never runs below 70 MHz, so a running reference is seen every 2 or 3 rises.
    localparam logic [3:0]  REF_QUIET  = 4'd15;

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] WINDOW  = 2'd2;
    localparam logic [1:0] COLLECT = 2'd3;

    // REFERENCE DOMAIN
    logic [1:0]  state;
    logic        start_d;
    logic        fine;                      // the DAC is on trial, on windows 8 times longer
    logic        tracking;
    logic        restepped;
    logic [7:0]  trial_bit;
    logic [17:0] timer;
    logic        gate;
    logic        heartbeat;
    logic [1:0]  rise_toggle_sync;
    logic [1:0]  fall_toggle_sync;
    logic        rise_seen;
    logic        fall_seen;
    logic [1:0]  ref_lost_sync;
    logic        ref_lost_d;

    // DIVIDED-CLOCK DOMAIN
    logic [1:0]  rise_gate_sync;
    logic        rise_gate_d;
    logic [15:0] rise_count;
    logic        rise_toggle;
    logic [1:0]  fall_gate_sync;
    logic        fall_gate_d;
    logic [15:0] fall_count;
    logic        fall_toggle;
    logic [1:0]  heartbeat_sync;
    logic        heartbeat_d;
    logic [3:0]  ref_quiet;
    logic        ref_lost;

    logic [4:0]  window_shift;
    logic [17:0] window_last;
    logic [16:0] total;
    logic [16:0] goal;
    logic        arrived;
    logic        keep;
    logic        above;
    logic        below;
    logic [7:0]  word;
    logic [7:0]  decided;
    logic        bank_last;
    logic        step_down;
    logic        step_up;
    logic        ref_lost_seen;

    assign window_shift = {1'b0, window_log2} + (fine ? 5'd3 : 5'd0);
    assign window_last  = 18'((19'd1 << window_shift) - 19'd1);
    assign arrived      = (rise_toggle_sync[1] != rise_seen) && (fall_toggle_sync[1] != fall_seen);

    // SHARED SEARCH STEP
    // The counts are read only after both toggles are back, so they are static here.
    // A higher code on either word is a lower frequency, so both keep a trial bit on the same test.
    assign total   = {1'b0, rise_count} + {1'b0, fall_count};
    assign goal    = fine ? {1'b0, target, 3'b000} : {4'd0, target};
    assign keep    = total >= goal;
    assign above   = total > goal + 17'd1;
    assign below   = total + 17'd1 < goal;
    assign word    = fine ? dac : code;
    assign decided = keep ? word : (word & ~trial_bit);

    // RE-STEP RULE
    assign bank_last = !fine && trial_bit[0];
    assign step_down = decided < GUARD_LOW && code != 8'd0;
    assign step_up   = decided > GUARD_HIGH && code != 8'hff;

    assign ref_lost_seen = ref_lost_sync[1] && !ref_lost_d;

    // RISING-EDGE COUNTER
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            rise_gate_sync <= 2'b00;
            rise_gate_d    <= 1'b0;
            rise_count     <= 16'd0;
            rise_toggle    <= 1'b0;
        end else begin
            rise_gate_sync <= {rise_gate_sync[0], gate};
            rise_gate_d    <= rise_gate_sync[1];
            if (rise_gate_sync[1])
                rise_count <= rise_gate_d ? rise_count + {15'd0, ~&rise_count} : 16'd1;
            if (rise_gate_d && !rise_gate_sync[1])
                rise_toggle <= ~rise_toggle;
        end
    end

    // FALLING-EDGE COUNTER
    // Own synchroniser on the falling edge, so the sum can be odd.
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            fall_gate_sync <= 2'b00;
            fall_gate_d    <= 1'b0;
            fall_count     <= 16'd0;
            fall_toggle    <= 1'b0;
        end else begin
            fall_gate_sync <= {fall_gate_sync[0], gate};
            fall_gate_d    <= fall_gate_sync[1];
            if (fall_gate_sync[1])
                fall_count <= fall_gate_d ? fall_count + {15'd0, ~&fall_count} : 16'd1;
            if (fall_gate_d && !fall_gate_sync[1])
                fall_toggle <= ~fall_toggle;
        end
    end

    // REFERENCE WATCHDOG
    // A stopped reference freezes the search, so the divided clock watches for it.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            heartbeat_sync <= 2'b00;
            heartbeat_d    <= 1'b0;
            ref_quiet      <= 4'd0;
            ref_lost       <= 1'b0;
        end else begin
            heartbeat_sync <= {heartbeat_sync[0], heartbeat};
            heartbeat_d    <= heartbeat_sync[1];
            if (heartbeat_sync[1] != heartbeat_d)
                ref_quiet <= 4'd0;
            else if (ref_quiet != REF_QUIET)
                ref_quiet <= ref_quiet + 4'd1;
            ref_lost <= ref_quiet == REF_QUIET;
        end
    end

    // TOGGLE SYNCHRONISERS
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rise_toggle_sync <= 2'b00;
            fall_toggle_sync <= 2'b00;
            ref_lost_sync    <= 2'b00;
            ref_lost_d       <= 1'b0;
            heartbeat        <= 1'b0;
        end else begin
            rise_toggle_sync <= {rise_toggle_sync[0], rise_toggle};
            fall_toggle_sync <= {fall_toggle_sync[0], fall_toggle};
            ref_lost_sync    <= {ref_lost_sync[0], ref_lost};
            ref_lost_d       <= ref_lost_sync[1];
            heartbeat        <= ~heartbeat;
        end
    end

    // SEARCH AND TRACKING
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            start_d   <= 1'b0;
            fine      <= 1'b0;
            tracking  <= 1'b0;
            restepped <= 1'b0;
            code      <= 8'd0;
            dac       <= MID_SCALE;
            trial_bit <= 8'd0;
            timer     <= 18'd0;
            gate      <= 1'b0;
            rise_seen <= 1'b0;
            fall_seen <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            error     <= 1'b0;
            locked    <= 1'b0;
            limit     <= 1'b0;
        end else begin
            start_d <= start;

            // Toggles that come back outside a collection are stale, so they are dropped.
            if (state != COLLECT) begin
                rise_seen <= rise_toggle_sync[1];
                fall_seen <= fall_toggle_sync[1];
            end

            if (state != IDLE && track && ref_lost_seen) begin
                // The reference stopped under a running loop; its window cannot be trusted.
                state  <= IDLE;
                gate   <= 1'b0;
                busy   <= 1'b0;
                done   <= 1'b0;
                error  <= 1'b1;
                locked <= 1'b0;
            end else if (state != IDLE && fine && !track) begin
                // The loop stops where it is; the bank code is already searched.
                state  <= IDLE;
                gate   <= 1'b0;
                busy   <= 1'b0;
                done   <= 1'b1;
                locked <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (start && !start_d) begin
                            state     <= SETTLE;
                            fine      <= 1'b0;
                            tracking  <= 1'b0;
                            restepped <= 1'b0;
                            code      <= 8'h80;
                            dac       <= MID_SCALE;
                            trial_bit <= 8'h80;
                            timer     <= FIRST_WAIT - 18'd1;
                            busy      <= 1'b1;
                            done      <= 1'b0;
                            error     <= 1'b0;
                            locked    <= 1'b0;
                            limit     <= 1'b0;
                        end
                    end

                    SETTLE: begin
                        if (timer == 18'd0) begin
                            state <= WINDOW;
                            gate  <= 1'b1;
                            timer <= window_last;
                        end else begin
                            timer <= timer - 18'd1;
                        end
                    end

                    WINDOW: begin
                        if (timer == 18'd0) begin
                            state <= COLLECT;
                            gate  <= 1'b0;
                        end else begin
                            timer <= timer - 18'd1;
                        end
                    end

                    COLLECT: begin
                        if (arrived) begin
                            rise_seen <= rise_toggle_sync[1];
                            fall_seen <= fall_toggle_sync[1];
                            state     <= SETTLE;
                            timer     <= DAC_WAIT - 18'd1;

                            if (tracking) begin
                                // One DAC step toward the target, none inside the band of one count.
                                locked <= !above && !below;
                                if (above && dac != 8'hff) begin
                                    dac   <= dac + 8'd1;
                                    limit <= 1'b0;
                                end else if (below && dac != 8'd0) begin
                                    dac   <= dac - 8'd1;
                                    limit <= 1'b0;
                                end else begin
                                    limit <= above || below;
                                end
                            end else if (!trial_bit[0]) begin
                                if (fine)
                                    dac <= decided | (trial_bit >> 1);
                                else begin
                                    code  <= decided | (trial_bit >> 1);
                                    timer <= NEXT_WAIT - 18'd1;
                                end
                                trial_bit <= trial_bit >> 1;
                            end else if (bank_last && !track) begin
                                state <= IDLE;
                                code  <= decided;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else if (bank_last) begin
                                code      <= decided;
                                fine      <= 1'b1;
                                trial_bit <= 8'h80;
                            end else if (!restepped && (step_down || step_up)) begin
                                // Once per acquisition, one bank step toward the target and a new DAC search.
                                code      <= step_down ? code - 8'd1 : code + 8'd1;
                                dac       <= MID_SCALE;
                                trial_bit <= 8'h80;
                                restepped <= 1'b1;
                            end else begin
                                dac      <= decided;
                                tracking <= 1'b1;
                                done     <= 1'b1;
                            end
                        end else if (timer == TIMEOUT) begin
                            // A stopped clk_div must never end in a valid-looking code or lock.
                            state  <= IDLE;
                            busy   <= 1'b0;
                            done   <= 1'b0;
                            error  <= 1'b1;
                            locked <= 1'b0;
                        end else begin
                            timer <= timer + 18'd1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
