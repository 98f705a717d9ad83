// Binary search of the bank code on a count of both edges of the divided clock.
`timescale 1ps/1ps

module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        clk_div,
    input  logic [3:0]  window_log2,
    input  logic [12:0] target,
    output logic [7:0]  code,
    output logic        busy,
    output logic        done,
    output logic        error
);

    // The first wait covers oscillator start-up, because start may rise with en.
    localparam logic [15:0] FIRST_WAIT = 16'd20;
    localparam logic [15:0] NEXT_WAIT  = 16'd4;
    localparam logic [15:0] TIMEOUT    = 16'd8;

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] WINDOW  = 2'd2;
    localparam logic [1:0] COLLECT = 2'd3;

    // REFERENCE DOMAIN
    logic [1:0]  state;
    logic        start_d;
    logic [7:0]  trial_bit;
    logic [15:0] timer;
    logic        gate;
    logic [1:0]  rise_toggle_sync;
    logic [1:0]  fall_toggle_sync;
    logic        rise_seen;
    logic        fall_seen;

    // DIVIDED-CLOCK DOMAIN
    logic [1:0]  rise_gate_sync;
    logic        rise_gate_d;
    logic [12:0] rise_count;
    logic        rise_toggle;
    logic [1:0]  fall_gate_sync;
    logic        fall_gate_d;
    logic [12:0] fall_count;
    logic        fall_toggle;

    logic [15:0] window_last;
    logic [13:0] total;
    logic        arrived;
    logic        keep;
    logic [7:0]  decided_code;

    assign window_last  = (16'd1 << window_log2) - 16'd1;
    assign arrived      = (rise_toggle_sync[1] != rise_seen) && (fall_toggle_sync[1] != fall_seen);

    // The counts are read only after both toggles are back, so they are static here.
    assign total        = {1'b0, rise_count} + {1'b0, fall_count};
    assign keep         = total >= {1'b0, target};
    assign decided_code = keep ? code : (code & ~trial_bit);

    // RISING-EDGE COUNTER
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            rise_gate_sync <= 2'b00;
            rise_gate_d    <= 1'b0;
            rise_count     <= 13'd0;
            rise_toggle    <= 1'b0;
        end else begin
            rise_gate_sync <= {rise_gate_sync[0], gate};
            rise_gate_d    <= rise_gate_sync[1];
            if (rise_gate_sync[1])
                rise_count <= rise_gate_d ? rise_count + {12'd0, ~&rise_count} : 13'd1;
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
            fall_count     <= 13'd0;
            fall_toggle    <= 1'b0;
        end else begin
            fall_gate_sync <= {fall_gate_sync[0], gate};
            fall_gate_d    <= fall_gate_sync[1];
            if (fall_gate_sync[1])
                fall_count <= fall_gate_d ? fall_count + {12'd0, ~&fall_count} : 13'd1;
            if (fall_gate_d && !fall_gate_sync[1])
                fall_toggle <= ~fall_toggle;
        end
    end

    // TOGGLE SYNCHRONISERS
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rise_toggle_sync <= 2'b00;
            fall_toggle_sync <= 2'b00;
        end else begin
            rise_toggle_sync <= {rise_toggle_sync[0], rise_toggle};
            fall_toggle_sync <= {fall_toggle_sync[0], fall_toggle};
        end
    end

    // SEARCH
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            start_d   <= 1'b0;
            code      <= 8'd0;
            trial_bit <= 8'd0;
            timer     <= 16'd0;
            gate      <= 1'b0;
            rise_seen <= 1'b0;
            fall_seen <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            error     <= 1'b0;
        end else begin
            start_d <= start;

            // Toggles that come back outside a collection are stale, so they are dropped.
            if (state != COLLECT) begin
                rise_seen <= rise_toggle_sync[1];
                fall_seen <= fall_toggle_sync[1];
            end

            case (state)
                IDLE: begin
                    if (start && !start_d) begin
                        state     <= SETTLE;
                        code      <= 8'h80;
                        trial_bit <= 8'h80;
                        timer     <= FIRST_WAIT - 16'd1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        error     <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (timer == 16'd0) begin
                        state <= WINDOW;
                        gate  <= 1'b1;
                        timer <= window_last;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                WINDOW: begin
                    if (timer == 16'd0) begin
                        state <= COLLECT;
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer - 16'd1;
                    end
                end

                COLLECT: begin
                    if (arrived) begin
                        rise_seen <= rise_toggle_sync[1];
                        fall_seen <= fall_toggle_sync[1];
                        if (trial_bit[0]) begin
                            state <= IDLE;
                            code  <= decided_code;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state     <= SETTLE;
                            code      <= decided_code | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                            timer     <= NEXT_WAIT - 16'd1;
                        end
                    end else if (timer == TIMEOUT) begin
                        // A stopped clk_div must never end in a valid-looking code.
                        state <= IDLE;
                        busy  <= 1'b0;
                        error <= 1'b1;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
