// Conversion control of the voltage-to-count converter.
//
// We count oscillator periods (CLKOSC) over a window of 64, 128 or 256 REFCLK
// cycles. The window crosses into the CLKOSC domain to gate a saturating
// counter and comes back as an acknowledgement, and only then is COUNT written
// (in millivolts when a trim gain is loaded) and DONE raised. With CONT high
// the windows follow one another with no gap, and each COUNT is the difference
// of two samples of a wrapping counter that is never cleared, so the sum of N
// counts is exact to one count. SEQ steps with every COUNT written, and a
// timeout gives COUNT 0 whenever the oscillator does not answer. TSEL selects
// the temperature channel, which is always a raw count and waits longer at
// wake so that the ptat output settles.

`timescale 1ns / 1ps

module conv_ctrl (
    input  logic        REFCLK,
    input  logic        EN,
    input  logic        TM,
    input  logic [1:0]  WSEL,
    input  logic        CLKOSC,
    input  logic [15:0] TRIM_GAIN,
    input  logic [11:0] TRIM_OFFSET,
    input  logic        CONT,
    input  logic        TSEL,
    output logic [11:0] COUNT,
    output logic        DONE,
    output logic        TP,
    output logic        WINDOW,
    output logic [1:0]  SEQ
);

    localparam logic [2:0] WAKE    = 3'd0;
    localparam logic [2:0] OPEN    = 3'd1;
    localparam logic [2:0] DRAIN   = 3'd2;
    localparam logic [2:0] FINISH  = 3'd3;
    localparam logic [2:0] RESTART = 3'd4;
    localparam logic [2:0] CORRECT = 3'd5;
    localparam logic [2:0] BETWEEN = 3'd6;   // continuous mode, waiting for the next boundary
    localparam logic [2:0] SAMPLE  = 3'd7;   // continuous mode, waiting for the boundary's sample

    localparam int WAKE_CYCLES     = 3;
    localparam int READY_TIMEOUT   = 32;
    localparam int ACK_TIMEOUT     = 16;
    localparam int READY_CYCLES    = 8;

    // Added to the wake wait while TSEL is high. VG settles through ptat within
    // 4.6 us of EN in the worst corner and mismatch sample, and the window then
    // opens 6.0 us after EN at the earliest.
    localparam int TSEL_WAKE_CYCLES = 20;

    if (WAKE_CYCLES + TSEL_WAKE_CYCLES > 511) begin : wake_too_long
        $error("TSEL_WAKE_CYCLES does not fit the 9-bit timer");
    end

    // 14 bits hold a difference of up to 16383 periods, so a 64 us window
    // is read right up to 256 MHz and held at 4095 above 64 MHz; the
    // oscillator runs at 38.6 MHz at most (ff_hot, 1.3 V, extracted core).
    localparam int TOTAL_BITS      = 14;

    // Reset synchronisers

    logic [1:0] ref_reset_sync;
    logic       ref_reset_n;

    always_ff @(posedge REFCLK or negedge EN) begin
        if (!EN) ref_reset_sync <= 2'b00;
        else     ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    assign ref_reset_n = ref_reset_sync[1];

    logic [1:0] osc_reset_sync;
    logic       osc_reset_n;

    always_ff @(posedge CLKOSC or negedge EN) begin
        if (!EN) osc_reset_sync <= 2'b00;
        else     osc_reset_sync <= {osc_reset_sync[0], 1'b1};
    end

    assign osc_reset_n = osc_reset_sync[1];

    // Mode synchronisers

    // The mode word is {TSEL, TM, CONT, WSEL}. CONT is ignored in test mode,
    // so the tester's single raw conversions do not depend on it, and a change
    // of CONT with TM high restarts nothing. TSEL does not mask CONT, so the
    // temperature channel also runs back to back, but TM still does when both
    // are high.
    logic [4:0] mode_meta;
    logic [4:0] mode_sync;
    logic [4:0] mode_next;

    always_ff @(posedge REFCLK or negedge EN) begin
        if (!EN) begin
            mode_meta <= '0;
            mode_sync <= '0;
        end else begin
            mode_meta <= {TSEL, TM, CONT, WSEL};
            mode_sync <= mode_meta;
        end
    end

    assign mode_next = {mode_sync[4:3], mode_sync[2] & ~mode_sync[3], mode_sync[1:0]};

    logic tm_sync;

    assign tm_sync = mode_sync[3];

    // Oscillator domain: ready flag

    logic [2:0] ready_count;
    logic       osc_ready;

    always_ff @(posedge CLKOSC or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            ready_count <= '0;
            osc_ready   <= 1'b0;
        end else if (!osc_ready) begin
            ready_count <= ready_count + 3'd1;
            osc_ready   <= (ready_count == 3'(READY_CYCLES - 1));
        end
    end

    // Oscillator domain: gate and counter

    logic [1:0]  gate_sync;
    logic        gate;
    logic        gate_last;
    logic [11:0] osc_count;

    always_ff @(posedge CLKOSC or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            gate_sync <= 2'b00;
            gate_last <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], WINDOW};
            gate_last <= gate;
        end
    end

    assign gate = gate_sync[1];

    // A restart waits on the gate or its first stage, so that a window which
    // the first stage has just taken is not missed when the gate is still low.
    // The OR can glitch low only as the first stage falls, once it has taken
    // the low window, so a false low there is harmless.
    logic gate_held;

    assign gate_held = gate_sync[0] | gate_sync[1];

    // The edge that sees the gate rise already closes one counted period, so
    // the counter restarts at 1 to count every period of the gate.
    always_ff @(posedge CLKOSC or negedge osc_reset_n) begin
        if (!osc_reset_n)
            osc_count <= '0;
        else if (gate && !gate_last)
            osc_count <= 12'd1;
        else if (gate && osc_count != 12'hfff)
            osc_count <= osc_count + 12'd1;
    end

    // Test divider

    logic [3:0] divider;

    always_ff @(posedge CLKOSC or negedge osc_reset_n) begin
        if (!osc_reset_n) divider <= '0;
        else              divider <= divider + 4'd1;
    end

    assign TP = divider[3] & tm_sync;

    // Oscillator domain: continuous mode

    // The wrapping counter runs whenever the oscillator runs and is cleared
    // only by EN. A boundary is a toggle of boundary_req; once it has passed
    // two flip-flops, the counter's value before that edge is kept in
    // total_sample and the toggle is returned on boundary_ack. The sample is
    // therefore stable for at least one REFCLK cycle before the REFCLK side
    // sees the acknowledgement, and stays so until the next toggle.
    logic                  boundary_req;
    logic [1:0]            req_sync;
    logic                  boundary_ack;
    logic [TOTAL_BITS-1:0] total;
    logic [TOTAL_BITS-1:0] total_sample;

    always_ff @(posedge CLKOSC or negedge osc_reset_n) begin
        if (!osc_reset_n) begin
            req_sync     <= 2'b00;
            boundary_ack <= 1'b0;
            total        <= '0;
            total_sample <= '0;
        end else begin
            req_sync <= {req_sync[0], boundary_req};
            total    <= total + 1'b1;
            if (req_sync[1] != boundary_ack) begin
                total_sample <= total;
                boundary_ack <= req_sync[1];
            end
        end
    end

    // Return synchronisers

    logic [1:0] ready_return;
    logic [1:0] ack_return;
    logic [1:0] held_return;
    logic [1:0] boundary_return;
    logic       ready;
    logic       ack;
    logic       held;
    logic       sampled;

    always_ff @(posedge REFCLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ready_return    <= 2'b00;
            ack_return      <= 2'b00;
            held_return     <= 2'b00;
            boundary_return <= 2'b00;
        end else begin
            ready_return    <= {ready_return[0], osc_ready};
            ack_return      <= {ack_return[0], gate};
            held_return     <= {held_return[0], gate_held};
            boundary_return <= {boundary_return[0], boundary_ack};
        end
    end

    assign ready   = ready_return[1];
    assign ack     = ack_return[1];
    assign held    = held_return[1];

    // the last boundary's sample is in and no toggle is on its way
    assign sampled = boundary_return[1] == boundary_req;

    // Conversion state

    // The trim codes are static pins that the host changes only while EN is
    // low. They are still latched when the window opens, with TM and WSEL, so
    // that one COUNT never mixes old and new codes.
    logic [2:0]  state;
    logic [8:0]  timer;
    logic        ack_seen;
    logic [4:0]  mode_used;
    logic [15:0] gain_used;
    logic [11:0] offset_used;
    logic [11:0] raw_count;

    // Trim correction

    // A shift-and-add multiply forms TRIM_GAIN x the count scaled to 64 us,
    // one multiplier bit a REFCLK cycle, low bit first, so that the logic
    // stays small and DONE comes 14 cycles (3.5 us) later when trimmed.
    // {product_high, multiplier} shifts right each step and ends as the
    // 30-bit product.
    localparam int PRODUCT_STEPS = 14;

    logic [15:0] product_high;
    logic [13:0] multiplier;
    logic [16:0] partial;
    logic [11:0] raw_next;
    logic [13:0] raw_scaled;

    // Continuous mode: the periods since the last boundary's sample, taken
    // modulo the counter's length and held at 4095 above that
    logic                  cont_used;
    logic [TOTAL_BITS-1:0] total_last;
    logic [TOTAL_BITS-1:0] total_step;
    logic [11:0]           cont_count;
    logic                  opened;      // a boundary has passed, so the next one ends a window
    logic                  last_valid;  // total_last is the sample of the last boundary
    logic [8:0]            window_timer;

    assign cont_used  = mode_used[2];
    assign total_step = total_sample - total_last;
    assign cont_count = (total_step > TOTAL_BITS'(4095)) ? 12'hfff : total_step[11:0];

    assign raw_next = cont_used ? cont_count : ack_seen ? osc_count : '0;

    assign raw_scaled = (mode_used[1:0] == 2'b00) ? {raw_next, 2'b00} :
                        (mode_used[1:0] == 2'b01) ? {1'b0, raw_next, 1'b0} : {2'b00, raw_next};

    assign partial = {1'b0, product_high} + (multiplier[0] ? {1'b0, gain_used} : 17'd0);

    // rounding half, shift, sign-extended offset, then held to 0..4095
    logic [14:0]        rounded;
    logic signed [16:0] corrected;
    logic [11:0]        count_trimmed;

    assign rounded   = 15'(({1'b0, product_high, multiplier} + 31'd32768) >> 16);
    assign corrected = $signed({2'b00, rounded}) + $signed({{5{offset_used[11]}}, offset_used});

    assign count_trimmed = (corrected < 0)         ? 12'd0 :
                           (corrected > 17'sd4095) ? 12'hfff : corrected[11:0];

    // a timeout's 0 and an over-range 4095 pass as they are, and so do test
    // mode and the temperature channel
    logic trim_on;

    assign trim_on = gain_used != 16'd0 && !mode_used[4] && !mode_used[3] &&
                     raw_count != 12'd0 && raw_count != 12'hfff;

    // Window sequencer

    logic [8:0] window_cycles;
    logic [8:0] wake_cycles;
    logic       mode_changed;

    assign window_cycles = (mode_used[1:0] == 2'b00) ? 9'd64 :
                           (mode_used[1:0] == 2'b01) ? 9'd128 : 9'd256;

    assign wake_cycles = mode_used[4] ? 9'(WAKE_CYCLES + TSEL_WAKE_CYCLES) : 9'(WAKE_CYCLES);

    assign mode_changed = (state != WAKE) && (state != RESTART) && (mode_next != mode_used);

    // Continuous-mode boundaries come every window_cycles REFCLK cycles from
    // the first. The sample's wait (at most ACK_TIMEOUT cycles) and the
    // correction (PRODUCT_STEPS + 1) take at most 31 cycles, fewer than the
    // shortest window's 64, so every boundary finds the sequencer in BETWEEN.
    logic boundary;

    assign boundary = window_timer == window_cycles - 9'd1;

    always_ff @(posedge REFCLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            state        <= WAKE;
            timer        <= '0;
            mode_used    <= '0;
            gain_used    <= '0;
            offset_used  <= '0;
            raw_count    <= '0;
            product_high <= '0;
            multiplier   <= '0;
            ack_seen     <= 1'b0;
            WINDOW       <= 1'b0;
            COUNT        <= '0;
            DONE         <= 1'b0;
            SEQ          <= '0;
            boundary_req <= 1'b0;
            total_last   <= '0;
            opened       <= 1'b0;
            last_valid   <= 1'b0;
            window_timer <= '0;
        end else if (mode_changed) begin
            state     <= RESTART;
            timer     <= '0;
            mode_used <= mode_next;
            WINDOW    <= 1'b0;
            DONE      <= 1'b0;
        end else begin
            if (cont_used)
                window_timer <= boundary ? 9'd0 : window_timer + 9'd1;

            case (state)
                // The ready flag never falls once up, so the timeout is taken
                // only while it is low, and a TSEL wait longer than
                // READY_TIMEOUT still ends in a window. A change of TSEL in the
                // wait starts it again as from its first cycle, because VG has
                // only now been switched to VPTAT. At EN this is the first
                // cycle anyway.
                WAKE: begin
                    mode_used    <= mode_next;
                    ack_seen     <= 1'b0;
                    opened       <= 1'b0;
                    last_valid   <= 1'b0;
                    window_timer <= '0;
                    timer        <= timer + 9'd1;
                    if (mode_next[4] != mode_used[4]) begin
                        timer <= 9'd1;
                    end else if (timer >= wake_cycles - 9'd1 && ready) begin
                        timer       <= '0;
                        gain_used   <= TRIM_GAIN;
                        offset_used <= TRIM_OFFSET;
                        // In continuous mode the first boundary, one cycle
                        // later, raises WINDOW.
                        if (mode_used[2]) begin
                            state        <= BETWEEN;
                            window_timer <= window_cycles - 9'd1;
                        end else begin
                            state  <= OPEN;
                            WINDOW <= 1'b1;
                        end
                    end else if (timer >= 9'(READY_TIMEOUT - 1) && !ready) begin
                        state <= FINISH;
                        COUNT <= '0;
                        DONE  <= 1'b1;
                        SEQ   <= SEQ + 2'd1;
                    end
                end

                OPEN: begin
                    timer <= timer + 9'd1;
                    if (ack) ack_seen <= 1'b1;
                    if (timer == window_cycles - 9'd1) begin
                        state  <= DRAIN;
                        timer  <= '0;
                        WINDOW <= 1'b0;
                    end
                end

                // A gate that never came back means the counter was never
                // cleared, so its content is not this conversion's.
                DRAIN: begin
                    timer <= timer + 9'd1;
                    if (!ack) begin
                        state        <= CORRECT;
                        timer        <= '0;
                        raw_count    <= raw_next;
                        product_high <= '0;
                        multiplier   <= raw_scaled;
                    end else if (timer == 9'(ACK_TIMEOUT - 1)) begin
                        state <= FINISH;
                        COUNT <= '0;
                        DONE  <= 1'b1;
                        SEQ   <= SEQ + 2'd1;
                    end
                end

                // an untrimmed count skips the multiply
                CORRECT: begin
                    if (!trim_on || timer == 9'(PRODUCT_STEPS)) begin
                        state <= cont_used ? BETWEEN : FINISH;
                        COUNT <= trim_on ? count_trimmed : raw_count;
                        DONE  <= 1'b1;
                        SEQ   <= SEQ + 2'd1;
                    end else begin
                        timer        <= timer + 9'd1;
                        product_high <= partial[16:1];
                        multiplier   <= {partial[0], multiplier[13:1]};
                    end
                end

                FINISH: ;

                // A boundary toggles the request when the last sample is in.
                // If it is not (a stopped oscillator), no request can go, the
                // window that ends here reads 0, and so does the next, whose
                // start was not sampled.
                BETWEEN: begin
                    if (boundary) begin
                        WINDOW <= 1'b1;
                        if (sampled) begin
                            state        <= SAMPLE;
                            timer        <= '0;
                            boundary_req <= ~boundary_req;
                        end else begin
                            opened     <= 1'b1;
                            last_valid <= 1'b0;
                            if (opened) begin
                                COUNT <= '0;
                                DONE  <= 1'b1;
                                SEQ   <= SEQ + 2'd1;
                            end
                        end
                    end
                end

                // The first boundary only starts the count. A sample that
                // does not come within ACK_TIMEOUT cycles ends the window
                // with COUNT 0, as the single conversion's timeout does.
                SAMPLE: begin
                    timer <= timer + 9'd1;
                    if (sampled) begin
                        total_last <= total_sample;
                        last_valid <= 1'b1;
                        opened     <= 1'b1;
                        timer      <= '0;
                        if (opened && last_valid) begin
                            state        <= CORRECT;
                            raw_count    <= raw_next;
                            product_high <= '0;
                            multiplier   <= raw_scaled;
                        end else begin
                            state <= BETWEEN;
                            if (opened) begin
                                COUNT <= '0;
                                DONE  <= 1'b1;
                                SEQ   <= SEQ + 2'd1;
                            end
                        end
                    end else if (timer == 9'(ACK_TIMEOUT - 1)) begin
                        state      <= BETWEEN;
                        opened     <= 1'b1;
                        last_valid <= 1'b0;
                        if (opened) begin
                            COUNT <= '0;
                            DONE  <= 1'b1;
                            SEQ   <= SEQ + 2'd1;
                        end
                    end
                end

                // The first two samples of the held gate may predate the
                // window's fall, so they are skipped. The wait is bounded like
                // the drain, and since a gate still high would carry the old
                // count into the next window, the timeout gives COUNT 0.
                RESTART: begin
                    timer <= timer + 9'd1;
                    if (!held && timer >= 9'd2) begin
                        state <= WAKE;
                        timer <= '0;
                    end else if (timer == 9'(ACK_TIMEOUT - 1)) begin
                        state <= FINISH;
                        COUNT <= '0;
                        DONE  <= 1'b1;
                        SEQ   <= SEQ + 2'd1;
                    end
                end

                default: state <= WAKE;
            endcase
        end
    end

endmodule
