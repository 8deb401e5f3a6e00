// Self-checking bench of conv_ctrl, with oscillator frequencies from the model

`timescale 1ns / 1ps

module conv_ctrl_tb;

    localparam real REFCLK_PERIOD = 250.0;
    localparam real CLEAR_DELAY   = 60.0;
    localparam real SETTLE_DELAY  = 100.0;

    // COUNT is exactly the number of CLKOSC rising edges while WINDOW is high.
    // Both window edges pass through the same two flip-flops, and the counter
    // restarts at 1 on the edge that sees the gate rise. That number is f times
    // the window rounded up or down, so the prediction holds within one count.
    // Icarus has no metastability; in silicon a late-resolving synchroniser
    // could add one count of spread at each end.
    localparam real COUNT_TOLERANCE = 1.0;

    // DONE and WINDOW answer a change of TM or WSEL after its two synchroniser
    // flip-flops and one register, so within three REFCLK periods.
    localparam real RESTART_LIMIT = 3.0 * REFCLK_PERIOD;

    // The correction may delay DONE by at most 5 us against the latest DONE
    // of the untrimmed conversions, which run first.
    localparam real TRIM_DONE_ALLOWANCE = 5000.0;
    realtime        raw_done_delay = -1.0;

    // codes of a typical part: 0.56 mV a 64 us count, 395 mV
    localparam logic [15:0] PART_GAIN   = 16'd36700;
    localparam logic [11:0] PART_OFFSET = 12'd395;

    logic        REFCLK = 1'b0;
    logic        EN;
    logic        TM = 1'b0;
    logic [1:0]  WSEL = 2'b00;
    logic        CLKOSC;
    logic [15:0] TRIM_GAIN   = 16'd0;
    logic [11:0] TRIM_OFFSET = 12'd0;
    logic        CONT = 1'b0;
    logic        TSEL = 1'b0;
    logic [11:0] COUNT;
    logic        DONE;
    logic        TP;
    logic        WINDOW;
    logic [1:0]  SEQ;

    // oscillator at 0.7, 1.0 and 1.3 V, from the model
    real f_low, f_mid, f_high;

    // near f_mid, with 0.3 of a cycle left over in a 16 us window
    real f_cont;

    conv_ctrl dut (
        .REFCLK      (REFCLK),
        .EN          (EN),
        .TM          (TM),
        .WSEL        (WSEL),
        .CLKOSC      (CLKOSC),
        .TRIM_GAIN   (TRIM_GAIN),
        .TRIM_OFFSET (TRIM_OFFSET),
        .CONT        (CONT),
        .TSEL        (TSEL),
        .COUNT       (COUNT),
        .DONE        (DONE),
        .TP          (TP),
        .WINDOW      (WINDOW),
        .SEQ         (SEQ)
    );

    always #(REFCLK_PERIOD / 2.0) REFCLK = ~REFCLK;

    // Oscillator

    // Edges are placed on absolute times, so rounding to the time precision
    // does not build up over a long window. A rate of 0 holds CLKOSC low.
    real  osc_hz = 0.0;
    real  osc_edge;
    event osc_retune;

    initial begin
        CLKOSC = 1'b0;
        forever begin
            if (osc_hz <= 0.0) begin
                CLKOSC = 1'b0;
                @(osc_retune);
                osc_edge = $realtime;
            end else begin
                osc_edge = osc_edge + 0.5e9 / osc_hz;
                #(osc_edge - $realtime);
                if (osc_hz > 0.0) CLKOSC = ~CLKOSC;
            end
        end
    end

    task automatic set_oscillator(input real hz);
        osc_hz = hz;
        -> osc_retune;
    endtask

    // Monitors

    realtime t_en, t_window_rise, t_window_fall, t_done_rise, t_done_fall;
    realtime t_tp_first, t_tp_last;
    int      window_rises, window_falls, done_rises, done_falls, tp_rises;
    int      osc_since_en, osc_at_open, osc_in_window, last_window_edges;
    int      osc_since_tp, osc_over_tp;

    always @(posedge EN) begin
        t_en         = $realtime;
        osc_since_en = 0;
    end

    // every CLKOSC rising edge since time 0, and the time of the last one
    longint  osc_edges = 0;
    realtime osc_last_edge = -1.0;

    always @(posedge CLKOSC) begin
        osc_edges++;
        osc_last_edge = $realtime;
        osc_since_en++;
        osc_since_tp++;
        if (WINDOW) osc_in_window++;
    end

    always @(posedge WINDOW) begin
        t_window_rise = $realtime;
        window_rises++;
        osc_at_open   = osc_since_en;
        osc_in_window = 0;
    end

    always @(negedge WINDOW) begin
        t_window_fall     = $realtime;
        window_falls++;
        last_window_edges = osc_in_window;
    end

    always @(posedge DONE) begin
        t_done_rise = $realtime;
        done_rises++;
    end

    always @(negedge DONE) begin
        t_done_fall = $realtime;
        done_falls++;
    end

    always @(posedge TP) begin
        if (tp_rises == 0) begin
            t_tp_first   = $realtime;
            osc_since_tp = 0;
        end
        t_tp_last   = $realtime;
        osc_over_tp = osc_since_tp;
        tp_rises++;
    end

    // Case bookkeeping

    string case_name;
    string case_miss;
    string case_note;
    int    cases_run    = 0;
    int    cases_failed = 0;

    task automatic begin_case(input string name);
        case_name    = name;
        case_miss    = "";
        case_note    = "";
        window_rises = 0;
        window_falls = 0;
        done_rises   = 0;
        done_falls   = 0;
        tp_rises     = 0;
        last_window_edges = -1;
    endtask

    // only the first miss of a case is kept, because later ones tend to follow from it
    task automatic miss(input string why);
        if (case_miss == "") case_miss = why;
    endtask

    task automatic end_case;
        cases_run++;
        if (case_miss == "") begin
            if (case_note == "") case_note = "as expected";
            $display("PASS %s: %s", case_name, case_note);
        end else begin
            cases_failed++;
            $display("FAIL %s: %s", case_name, case_miss);
        end
    endtask

    // Stimulus

    task automatic at_clear_time;
        @(posedge REFCLK);
        #(CLEAR_DELAY);
    endtask

    task automatic power_down;
        at_clear_time;
        EN = 1'b0;
        set_oscillator(0.0);
        repeat (4) @(posedge REFCLK);
    endtask

    // EN rises with TM, CONT and WSEL already set, and the oscillator starts a little later
    task automatic wake_at(input logic tm, input logic cont, input logic [1:0] wsel, input real hz,
                           input realtime start_delay);
        at_clear_time;
        TM   = tm;
        CONT = cont;
        WSEL = wsel;
        at_clear_time;
        EN = 1'b1;
        #(start_delay);
        set_oscillator(hz);
    endtask

    task automatic wake(input logic tm, input logic [1:0] wsel, input real hz);
        wake_at(tm, 1'b0, wsel, hz, SETTLE_DELAY);
    endtask

    task automatic change_mode(input logic tm, input logic [1:0] wsel, output realtime t_change);
        at_clear_time;
        TM       = tm;
        WSEL     = wsel;
        t_change = $realtime;
    endtask

    task automatic load_codes(input logic [15:0] gain, input logic [11:0] offset);
        TRIM_GAIN   = gain;
        TRIM_OFFSET = offset;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge REFCLK);
    endtask

    task automatic wait_window(input int max_cycles, output bit seen);
        int cycle = 0;
        seen = WINDOW;
        while (!seen && cycle < max_cycles) begin
            @(posedge REFCLK);
            #1;
            seen = WINDOW;
            cycle++;
        end
    endtask

    task automatic wait_done(input int max_cycles, output bit seen);
        int cycle = 0;
        seen = DONE;
        while (!seen && cycle < max_cycles) begin
            @(posedge REFCLK);
            #1;
            seen = DONE;
            cycle++;
        end
    endtask

    // Checks

    // times that the REFCLK grid sets exactly, so only rounding may part them
    function automatic bit not_exactly(input realtime span, input realtime expected);
        return span < expected - 0.001 || span > expected + 0.001;
    endfunction

    function automatic int window_cycles(input logic [1:0] wsel);
        return (wsel == 2'b00) ? 64 : (wsel == 2'b01) ? 128 : 256;
    endfunction

    // The temperature channel's extra wake wait is the design's own constant,
    // which follows the ptat's settle time, so the bench reads it from there.
    function automatic int tsel_wait_cycles();
        return dut.TSEL_WAKE_CYCLES;
    endfunction

    function automatic int wake_cycles();
        return 3 + (TSEL ? tsel_wait_cycles() : 0);
    endfunction

    // wake wait, ready timeout and drain timeout around the window, with some slack
    function automatic int done_limit(input logic [1:0] wsel);
        return 2 + 32 + (TSEL ? tsel_wait_cycles() : 0) + window_cycles(wsel) + 16 + 8;
    endfunction

    task automatic expect_done(input logic [1:0] wsel);
        bit seen;
        wait_done(done_limit(wsel), seen);
        if (!seen) miss("no DONE");
    endtask

    task automatic check_window(input logic [1:0] wsel);
        realtime length;
        length = t_window_fall - t_window_rise;
        if (window_falls == 0)
            miss("WINDOW never closed");
        else if (not_exactly(length, window_cycles(wsel) * REFCLK_PERIOD))
            miss($sformatf("window %0.3f ns, not %0d REFCLK periods", length, window_cycles(wsel)));
    endtask

    task automatic check_count(input real hz, input logic [1:0] wsel);
        real predicted;
        predicted = hz * window_cycles(wsel) * REFCLK_PERIOD * 1e-9;
        if ($isunknown(COUNT))
            miss($sformatf("COUNT %b", COUNT));
        else if (COUNT < predicted - COUNT_TOLERANCE || COUNT > predicted + COUNT_TOLERANCE)
            miss($sformatf("COUNT %0d, predicted %0.2f", COUNT, predicted));
        else
            case_note = $sformatf("COUNT %0d, predicted %0.2f", COUNT, predicted);
    endtask

    task automatic check_zero_or_true;
        if ($isunknown(COUNT))
            miss($sformatf("COUNT %b", COUNT));
        else if (COUNT != 0 && COUNT != last_window_edges)
            miss($sformatf("COUNT %0d, neither 0 nor the %0d edges in the window", COUNT, last_window_edges));
        else if (window_falls == 0)
            case_note = "COUNT 0, no window";
        else
            case_note = $sformatf("COUNT %0d, %0d edges in the window", COUNT, last_window_edges);
    endtask

    // the window opens after the wake wait and after 8 oscillator cycles
    task automatic check_open;
        if (window_rises == 0)
            miss("WINDOW never opened");
        else if (t_window_rise - t_en < wake_cycles() * REFCLK_PERIOD)
            miss($sformatf("window opened %0.1f ns after EN", t_window_rise - t_en));
        else if (osc_at_open < 8)
            miss($sformatf("window opened after %0d oscillator cycles", osc_at_open));
    endtask

    task automatic check_tp_idle;
        if (tp_rises != 0 || TP !== 1'b0) miss($sformatf("TP rose %0d times in normal mode", tp_rises));
    endtask

    task automatic check_one_done;
        if (done_rises != 1) miss($sformatf("DONE rose %0d times", done_rises));
    endtask

    // Trim checks

    // the raw count scaled to 64 us, times the gain in 2^-16 mV, rounded, plus the signed offset
    function automatic int trimmed_count(input int raw, input logic [1:0] wsel,
                                         input logic [15:0] gain, input logic [11:0] offset);
        longint millivolts;
        int     offset_mv;
        if (raw <= 0) return 0;
        if (raw >= 4095) return 4095;
        offset_mv  = offset[11] ? int'(offset) - 4096 : int'(offset);
        millivolts = offset_mv + (longint'(gain) * raw * (256 / window_cycles(wsel)) + 32768) / 65536;
        if (millivolts < 0) return 0;
        if (millivolts > 4095) return 4095;
        return int'(millivolts);
    endfunction

    task automatic expect_trimmed_done(input logic [1:0] wsel);
        bit seen;
        wait_done(done_limit(wsel) + $rtoi(TRIM_DONE_ALLOWANCE / REFCLK_PERIOD), seen);
        if (!seen) miss("no DONE");
    endtask

    // A trimmed COUNT must be the correction of one of the raw counts that
    // f times the window allows. Where a known answer is given, worked by hand
    // for the lowest and highest of those raw counts, trimmed_count must agree
    // with it first, which guards the bench against its own slips.
    task automatic check_trimmed(input real hz, input logic [1:0] wsel, input logic [15:0] gain,
                                 input logic [11:0] offset, input int known_first, input int known_last);
        real predicted;
        int  first, last, lowest, highest;
        bit  matched;
        predicted = hz * window_cycles(wsel) * REFCLK_PERIOD * 1e-9;
        first   = int'($ceil(predicted - COUNT_TOLERANCE));
        last    = int'($floor(predicted + COUNT_TOLERANCE));
        first   = (first < 0) ? 0 : (first > 4095) ? 4095 : first;
        last    = (last < 0) ? 0 : (last > 4095) ? 4095 : last;
        lowest  = trimmed_count(first, wsel, gain, offset);
        highest = trimmed_count(last, wsel, gain, offset);
        matched = 1'b0;
        for (int raw = first; raw <= last; raw++)
            if (COUNT === 12'(trimmed_count(raw, wsel, gain, offset))) matched = 1'b1;

        if (known_first >= 0 && (lowest != known_first || highest != known_last))
            miss($sformatf("bench formula gives %0d to %0d, known answer %0d to %0d",
                           lowest, highest, known_first, known_last));
        else if ($isunknown(COUNT))
            miss($sformatf("COUNT %b", COUNT));
        else if (!matched)
            miss($sformatf("COUNT %0d, raw %0d to %0d gives %0d to %0d", COUNT, first, last, lowest, highest));
        else
            case_note = $sformatf("COUNT %0d, raw %0d to %0d gives %0d to %0d", COUNT, first, last, lowest, highest);
    endtask

    task automatic check_trim_delay;
        realtime delay;
        delay = t_done_rise - t_window_fall;
        if (done_rises == 0 || window_falls == 0)
            return;
        if (raw_done_delay < 0.0)
            miss("no untrimmed DONE to compare with");
        else if (delay > raw_done_delay + TRIM_DONE_ALLOWANCE)
            miss($sformatf("DONE %0.2f us after the window, untrimmed %0.2f us",
                           delay * 1e-3, raw_done_delay * 1e-3));
        else
            case_note = {case_note, $sformatf(", DONE %0.2f us after the window", delay * 1e-3)};
    endtask

    // Cases

    task automatic conversion(input string name, input real hz, input logic [1:0] wsel);
        begin_case(name);
        power_down;
        wake(1'b0, wsel, hz);
        expect_done(wsel);
        check_open;
        check_window(wsel);
        check_count(hz, wsel);
        check_tp_idle;
        if (done_rises != 0 && window_falls != 0) begin
            if (t_done_rise - t_window_fall > raw_done_delay) raw_done_delay = t_done_rise - t_window_fall;
            if (case_miss == "")
                case_note = {case_note, $sformatf(", DONE %0.2f us after the window", (t_done_rise - t_window_fall) * 1e-3)};
        end
        wait_cycles(4);
        check_one_done;
        end_case;
    endtask

    task automatic saturation;
        begin_case("saturation_64us_70mhz");
        power_down;
        wake(1'b0, 2'b10, 70e6);
        expect_done(2'b10);
        check_window(2'b10);
        if (COUNT !== 12'd4095) miss($sformatf("COUNT %0d, not 4095", COUNT));
        case_note = "COUNT 4095";
        end_case;
    endtask

    task automatic dead_oscillator(input string name, input logic [15:0] gain, input logic [11:0] offset);
        begin_case(name);
        power_down;
        load_codes(gain, offset);
        wake(1'b0, 2'b00, 0.0);
        wait_cycles(2 + 32 + 8);
        if (DONE !== 1'b1) miss("no DONE");
        else if (COUNT !== 12'd0) miss($sformatf("COUNT %0d, not 0", COUNT));
        else if (window_rises != 0) miss("WINDOW opened");
        else if (TP !== 1'b0) miss("TP not low");
        case_note = $sformatf("COUNT 0 and DONE %0.2f us after EN", (t_done_rise - t_en) * 1e-3);
        end_case;
    endtask

    task automatic oscillator_stops(input string name, input logic [15:0] gain, input logic [11:0] offset);
        bit seen;
        begin_case(name);
        power_down;
        load_codes(gain, offset);
        wake(1'b0, 2'b00, f_mid);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(20);
        set_oscillator(0.0);
        expect_done(2'b00);
        if (COUNT !== 12'd0) miss($sformatf("COUNT %0d, not 0", COUNT));
        else if (t_done_rise - t_window_fall > 20.0 * REFCLK_PERIOD)
            miss($sformatf("DONE %0.1f ns after the window", t_done_rise - t_window_fall));
        case_note = $sformatf("COUNT 0 and DONE %0.2f us after the window", (t_done_rise - t_window_fall) * 1e-3);
        end_case;
    endtask

    // one rate from EN on: the ready timeout or a full count, never a partial one
    task automatic slow_oscillator(input string name, input real hz);
        begin_case(name);
        power_down;
        wake(1'b0, 2'b00, hz);
        expect_done(2'b00);
        check_zero_or_true;
        if (window_falls != 0 && COUNT != 0) check_count(hz, 2'b00);
        end_case;
    endtask

    // a clock that slows down inside the window, so the acknowledgement is late
    task automatic slowed_oscillator(input string name, input real hz);
        bit seen;
        begin_case(name);
        power_down;
        wake(1'b0, 2'b00, f_low);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(16);
        set_oscillator(hz);
        expect_done(2'b00);
        check_zero_or_true;
        end_case;
    endtask

    // TM or WSEL changed halfway through the window
    task automatic change_in_window(input string name, input real hz, input logic tm, input logic [1:0] wsel);
        bit      seen;
        realtime t_change;
        begin_case(name);
        power_down;
        wake(1'b0, 2'b00, hz);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(32);
        change_mode(tm, wsel, t_change);
        wait_cycles(4);
        if (window_falls == 0 || t_window_fall < t_change || t_window_fall - t_change > RESTART_LIMIT)
            miss("WINDOW did not close at the change");
        expect_done(wsel);
        check_window(wsel);
        check_count(hz, wsel);
        wait_cycles(4);
        check_one_done;
        end_case;
    endtask

    // TM or WSEL changed while DONE is high
    task automatic change_after_done(input string name, input real hz, input logic tm, input logic [1:0] wsel);
        realtime t_change;
        begin_case(name);
        power_down;
        wake(1'b0, 2'b00, hz);
        expect_done(2'b00);
        check_count(hz, 2'b00);
        change_mode(tm, wsel, t_change);
        wait_cycles(4);
        if (done_falls == 0 || t_done_fall < t_change || t_done_fall - t_change > RESTART_LIMIT)
            miss("DONE did not drop at the change");
        expect_done(wsel);
        check_window(wsel);
        check_count(hz, wsel);
        end_case;
    endtask

    // The clock stalls across a change of WSEL for longer than the acknowledgement
    // timeout, so the gate cannot fall before the window would open again.
    task automatic change_with_stalled_clock;
        bit      seen;
        realtime t_change;
        begin_case("wsel_change_stalled_clock");
        power_down;
        wake(1'b0, 2'b00, f_mid);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(32);
        set_oscillator(0.0);
        change_mode(1'b0, 2'b01, t_change);
        wait_cycles(24);
        set_oscillator(f_mid);
        expect_done(2'b01);
        if ($isunknown(COUNT)) begin
            miss($sformatf("COUNT %b", COUNT));
        end else if (COUNT != 0) begin
            check_window(2'b01);
            check_count(f_mid, 2'b01);
        end else begin
            case_note = $sformatf("COUNT 0 and DONE %0.2f us after the change", (t_done_rise - t_change) * 1e-3);
        end
        end_case;
    endtask

    // The clock slows down as the window opens and WSEL changes a few cycles
    // later, so the first gate stage may hold the window while the gate and
    // the acknowledgement are still low. The count is 0 or that of the new
    // window alone.
    task automatic change_at_open_slowed_clock;
        real     rates[3] = '{0.5e6, 0.7e6, 0.9e6};
        bit      seen;
        realtime t_change;
        begin_case("wsel_change_at_open_slowed_clock");
        foreach (rates[rate]) begin
            for (int delay = 0; delay < 4; delay++) begin
                for (int offset = 0; offset < 300; offset += 100) begin
                    power_down;
                    wake(1'b0, 2'b00, f_mid);
                    wait_window(40, seen);
                    if (!seen) miss("WINDOW never opened");
                    #(offset);
                    set_oscillator(rates[rate]);
                    wait_cycles(delay);
                    change_mode(1'b0, 2'b01, t_change);
                    window_falls      = 0;
                    last_window_edges = -1;
                    expect_done(2'b01);
                    if (COUNT != 0 && window_falls != 0) check_window(2'b01);
                    if (case_miss == "") check_zero_or_true;
                    if (case_miss != "")
                        case_miss = $sformatf("%s (%0.1f MHz, %0d cycles, %0d ns)",
                                              case_miss, rates[rate] * 1e-6, delay, offset);
                    if (case_miss != "") break;
                end
                if (case_miss != "") break;
            end
            if (case_miss != "") break;
        end
        if (case_miss == "") case_note = "36 restarts, each COUNT 0 or the new window's edges";
        end_case;
    endtask

    task automatic en_glitch_in_window;
        bit seen;
        begin_case("en_glitch_mid_window");
        power_down;
        wake(1'b0, 2'b00, f_mid);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(32);
        at_clear_time;
        EN = 1'b0;
        #40;
        if (WINDOW !== 1'b0) miss("WINDOW stayed high with EN low");
        EN = 1'b1;
        expect_done(2'b00);
        check_window(2'b00);
        check_count(f_mid, 2'b00);
        wait_cycles(4);
        check_one_done;
        end_case;
    endtask

    task automatic en_glitch_after_done;
        begin_case("en_glitch_after_done");
        power_down;
        wake(1'b0, 2'b00, f_mid);
        expect_done(2'b00);
        at_clear_time;
        EN = 1'b0;
        #40;
        if (DONE !== 1'b0 || COUNT !== 12'd0) miss("DONE or COUNT held with EN low");
        EN = 1'b1;
        wait_cycles(4);
        expect_done(2'b00);
        check_window(2'b00);
        check_count(f_mid, 2'b00);
        end_case;
    endtask

    // TP is CLKOSC divided by 16 in test mode, and low again once TM is low
    task automatic tp_test_mode;
        real     tp_hz;
        realtime t_change;
        begin_case("tp_test_mode");
        power_down;
        wake(1'b1, 2'b00, f_mid);
        expect_done(2'b00);
        check_count(f_mid, 2'b00);
        if (tp_rises < 9) begin
            miss($sformatf("TP rose %0d times in test mode", tp_rises));
        end else begin
            tp_hz = (tp_rises - 1) / ((t_tp_last - t_tp_first) * 1e-9);
            if (tp_hz < f_mid / 16.0 * 0.999 || tp_hz > f_mid / 16.0 * 1.001)
                miss($sformatf("TP at %0.4f MHz, not %0.4f MHz", tp_hz * 1e-6, f_mid / 16.0 * 1e-6));
            else if (osc_over_tp != 16 * (tp_rises - 1))
                miss($sformatf("%0d oscillator edges over %0d TP periods", osc_over_tp, tp_rises - 1));
            case_note = $sformatf("TP at %0.4f MHz over %0d periods, then low", tp_hz * 1e-6, tp_rises - 1);
        end
        change_mode(1'b0, 2'b00, t_change);
        wait_cycles(4);
        tp_rises = 0;
        expect_done(2'b00);
        check_tp_idle;
        end_case;
    endtask

    task automatic tp_normal_mode;
        begin_case("tp_normal_mode");
        power_down;
        wake(1'b0, 2'b10, f_high);
        expect_done(2'b10);
        check_count(f_high, 2'b10);
        check_tp_idle;
        end_case;
    endtask

    // Trim cases

    task automatic trimmed_conversion(input string name, input real hz, input logic [1:0] wsel,
                                      input logic [15:0] gain, input logic [11:0] offset,
                                      input int known_first, input int known_last);
        begin_case(name);
        power_down;
        load_codes(gain, offset);
        wake(1'b0, wsel, hz);
        expect_trimmed_done(wsel);
        check_open;
        check_window(wsel);
        check_trimmed(hz, wsel, gain, offset, known_first, known_last);
        check_trim_delay;
        check_tp_idle;
        wait_cycles(4);
        check_one_done;
        end_case;
    endtask

    // codes loaded but not applied, with a gain of 0 or in test mode
    task automatic untrimmed_conversion(input string name, input real hz, input logic tm, input logic [1:0] wsel,
                                        input logic [15:0] gain, input logic [11:0] offset);
        begin_case(name);
        power_down;
        load_codes(gain, offset);
        wake(tm, wsel, hz);
        expect_trimmed_done(wsel);
        check_open;
        check_window(wsel);
        check_count(hz, wsel);
        wait_cycles(4);
        check_one_done;

        // TP runs on until EN falls, so test mode ends here and not in the next case
        if (tm) power_down;
        end_case;
    endtask

    // The oscillator stops as the window opens, so the gate never rises and
    // the drain hands a raw count of 0 to the correction.
    task automatic trim_no_edges_in_window;
        bit seen;
        begin_case("trim_no_edges_in_window");
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        wake(1'b0, 2'b00, f_mid);
        wait_window(40, seen);
        set_oscillator(0.0);
        if (!seen) miss("WINDOW never opened");
        expect_trimmed_done(2'b00);
        check_window(2'b00);
        if (COUNT !== 12'd0) miss($sformatf("COUNT %0d, not 0", COUNT));
        case_note = $sformatf("COUNT 0 after %0d edges in the window", last_window_edges);
        check_trim_delay;
        end_case;
    endtask

    // The host writes other codes inside the window (first a gain of 0), again
    // in the drain and again after DONE. COUNT must come from the codes that
    // were there when the window opened, and hold once DONE is high.
    task automatic trim_codes_changed;
        bit          seen;
        logic [11:0] count_at_done;
        begin_case("trim_codes_changed_in_window");
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        wake(1'b0, 2'b00, f_mid);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");

        wait_cycles(16);
        at_clear_time;
        load_codes(16'd0, 12'h7ff);
        wait_cycles(16);
        at_clear_time;
        load_codes(16'hffff, 12'h800);

        for (int cycle = 0; WINDOW && cycle < 80; cycle++) @(posedge REFCLK);
        #(CLEAR_DELAY);
        load_codes(16'd12345, 12'd100);

        expect_trimmed_done(2'b00);
        check_window(2'b00);
        check_trimmed(f_mid, 2'b00, PART_GAIN, PART_OFFSET, -1, -1);
        check_trim_delay;

        count_at_done = COUNT;
        at_clear_time;
        load_codes(16'd0, 12'd0);
        wait_cycles(4);
        if (COUNT !== count_at_done) miss($sformatf("COUNT went from %0d to %0d after DONE", count_at_done, COUNT));
        check_one_done;
        end_case;
    endtask

    // Continuous mode: monitor

    // Once armed, the monitor looks at the outputs after every REFCLK rising
    // edge. The first boundary is the edge at which WINDOW rises, and the
    // later ones follow every window_cycles(wsel) edges. It takes the CLKOSC
    // edges up to each boundary, an edge at the boundary itself included,
    // and logs each COUNT written, that is, each step of SEQ.

    // Latest write of a count after its boundary, in REFCLK cycles. The
    // correction may add 5 us, and a missing sample times out after 16.
    localparam int CONT_WRITE_LIMIT = 8;
    localparam int CONT_TRIM_LIMIT  = CONT_WRITE_LIMIT + 20;
    localparam int CONT_ZERO_LIMIT  = 16 + 4;

    // A count's sample crosses two flip-flops into the oscillator domain and
    // two back, so it cannot be written sooner than this after its boundary.
    localparam int CONT_WRITE_EARLIEST = 3;

    bit          watch_on = 1'b0;
    bit          watch_open;
    int          watch_window;
    logic [1:0]  watch_wsel;
    logic [15:0] watch_gain;
    logic [11:0] watch_offset;
    int          watch_cycle;
    realtime     watch_t0;
    longint      watch_edges[$];
    int          watch_counts[$];
    int          watch_delays[$];
    logic [1:0]  watch_seq;
    logic [11:0] watch_count;

    // Sampling errors still possible at the last boundary (-1, 0, +1 as bits
    // 0 to 2). The running sum of raw counts from the anchor must equal the
    // edges from the anchor plus one of them.
    bit [2:0]    watch_errors;
    int          watch_anchor;
    longint      watch_sum;
    int          watch_worst;
    int          watch_zeros;

    // windows around a stopped oscillator may read 0
    realtime     stop_from;
    realtime     stop_to;

    task automatic watch_start(input logic [1:0] wsel, input logic [15:0] gain, input logic [11:0] offset);
        watch_window = window_cycles(wsel);
        watch_wsel   = wsel;
        watch_gain   = gain;
        watch_offset = offset;
        watch_open   = 1'b0;
        watch_cycle  = 0;
        watch_edges.delete();
        watch_counts.delete();
        watch_delays.delete();
        watch_seq    = SEQ;
        watch_count  = COUNT;
        watch_errors = 3'b010;
        watch_anchor = 0;
        watch_sum    = 0;
        watch_worst  = 0;
        watch_zeros  = 0;
        stop_from    = -1.0;
        stop_to      = -1.0;
        watch_on     = 1'b1;
    endtask

    function automatic realtime boundary_time(input int index);
        return watch_t0 + index * watch_window * REFCLK_PERIOD;
    endfunction

    function automatic bit zero_allowed(input int index);
        if (stop_from < 0.0) return 1'b0;
        if (boundary_time(index) + (16 + 1) * REFCLK_PERIOD < stop_from) return 1'b0;
        return stop_to < 0.0 || boundary_time(index - 1) <= stop_to + 5.0 * REFCLK_PERIOD;
    endfunction

    function automatic int write_limit(input int index);
        int limit;
        limit = (watch_gain != 16'd0) ? CONT_TRIM_LIMIT : CONT_WRITE_LIMIT;
        if (zero_allowed(index) && limit < CONT_ZERO_LIMIT) limit = CONT_ZERO_LIMIT;
        return limit;
    endfunction

    // raw count held at 4095, then trimmed as a single conversion's
    function automatic int cont_expected(input longint raw);
        int held;
        held = (raw > 4095) ? 4095 : int'(raw);
        if (watch_gain == 16'd0) return held;
        return trimmed_count(held, watch_wsel, watch_gain, watch_offset);
    endfunction

    task automatic watch_write;
        int       index, delay;
        longint   edges, raw;
        bit [2:0] errors;
        index = watch_counts.size() + 1;
        delay = watch_cycle - index * watch_window;

        if (SEQ !== watch_seq + 2'd1)
            miss($sformatf("SEQ went from %0d to %0d with count %0d", watch_seq, SEQ, index));
        if (DONE !== 1'b1)
            miss($sformatf("DONE %b with count %0d", DONE, index));
        if ($isunknown(COUNT)) begin
            miss($sformatf("count %0d is %b", index, COUNT));
            watch_counts.push_back(-1);
            watch_delays.push_back(delay);
            return;
        end
        if (delay < 0) begin
            miss($sformatf("count %0d written %0d cycles before its boundary", index, -delay));
        end else if (COUNT != 0 && delay < CONT_WRITE_EARLIEST) begin
            miss($sformatf("count %0d written %0d cycles after its boundary, before its sample could return",
                           index, delay));
        end else if (delay > write_limit(index)) begin
            miss($sformatf("count %0d written %0d cycles after its boundary", index, delay));
        end

        watch_counts.push_back(COUNT);
        watch_delays.push_back(delay);
        if (delay < 0) return;

        edges  = watch_edges[index] - watch_edges[index - 1];
        errors = 3'b000;
        for (int last = -1; last <= 1; last++) begin
            if (!watch_errors[last + 1]) continue;
            for (int next = -1; next <= 1; next++) begin
                raw = edges + next - last;
                if (raw >= 0 && cont_expected(raw) == COUNT) errors[next + 1] = 1'b1;
            end
        end

        // A zero starts the running sum afresh at the window's end.
        if (COUNT == 0 && zero_allowed(index)) begin
            watch_zeros++;
            watch_errors = 3'b010;
            watch_anchor = index;
            watch_sum    = 0;
        end else if (errors == 3'b000) begin
            miss($sformatf("count %0d is %0d with %0d edges in its window, counts sum to %0d against %0d edges",
                           index, COUNT, edges, watch_sum + COUNT,
                           watch_edges[index] - watch_edges[watch_anchor]));
            watch_errors = 3'b010;
            watch_anchor = index;
            watch_sum    = 0;
        end else begin
            watch_errors = errors;
            watch_sum += COUNT;
            if (watch_gain == 16'd0 && COUNT != 4095) begin
                if (watch_sum - (watch_edges[index] - watch_edges[watch_anchor]) > watch_worst)
                    watch_worst = watch_sum - (watch_edges[index] - watch_edges[watch_anchor]);
                if ((watch_edges[index] - watch_edges[watch_anchor]) - watch_sum > watch_worst)
                    watch_worst = (watch_edges[index] - watch_edges[watch_anchor]) - watch_sum;
            end
        end
    endtask

    task automatic watch_step(input realtime edge_time, input longint edges);
        int pending;
        if (!watch_open) begin
            if (WINDOW === 1'b1) begin
                watch_open  = 1'b1;
                watch_t0    = edge_time;
                watch_cycle = 0;
                watch_edges.push_back(edges);
                if (DONE !== 1'b0) miss("DONE high as the first window opened");
            end else if (SEQ !== watch_seq) begin
                miss($sformatf("SEQ went from %0d to %0d before the first boundary", watch_seq, SEQ));
            end
            watch_seq   = SEQ;
            watch_count = COUNT;
            return;
        end

        watch_cycle++;
        if (watch_cycle % watch_window == 0) watch_edges.push_back(edges);

        if (WINDOW !== 1'b1)
            miss($sformatf("WINDOW %b at cycle %0d of the run", WINDOW, watch_cycle));
        if (SEQ !== watch_seq)
            watch_write;
        else if (COUNT !== watch_count)
            miss($sformatf("COUNT went from %0d to %0d at cycle %0d with no step of SEQ",
                           watch_count, COUNT, watch_cycle));
        if (watch_counts.size() != 0 && DONE !== 1'b1)
            miss($sformatf("DONE %b at cycle %0d, after count %0d", DONE, watch_cycle, watch_counts.size()));
        if (watch_counts.size() == 0 && DONE !== 1'b0)
            miss($sformatf("DONE %b at cycle %0d, before the first count", DONE, watch_cycle));

        pending = watch_counts.size() + 1;
        if (watch_cycle == pending * watch_window + write_limit(pending) + 1)
            miss($sformatf("no count %0d by %0d cycles after its boundary", pending, write_limit(pending)));

        watch_seq   = SEQ;
        watch_count = COUNT;
    endtask

    // The outputs settle 1 ns after the edge. An oscillator edge in that
    // nanosecond is taken off, so that the edges are counted up to the
    // boundary whatever order the simulator runs the two clocks in.
    always @(posedge REFCLK) begin
        realtime edge_time;
        longint  edges;
        if (watch_on) begin
            edge_time = $realtime;
            #1;
            edges = osc_edges - ((osc_last_edge > edge_time) ? 1 : 0);
            if (watch_on) watch_step(edge_time, edges);
        end
    end

    task automatic watch_wait_open(input int max_cycles, output bit seen);
        int cycle = 0;
        while (!watch_open && cycle < max_cycles) begin
            @(posedge REFCLK);
            #2;
            cycle++;
        end
        seen = watch_open;
        if (!seen) miss("WINDOW never opened in continuous mode");
    endtask

    // runs past the write limit of count n, short of boundary n + 1
    task automatic watch_until(input int windows);
        if (watch_open)
            while (watch_cycle < windows * watch_window + CONT_TRIM_LIMIT + 2) begin
                @(posedge REFCLK);
                #2;
            end
        watch_on = 1'b0;
        if (watch_open && watch_counts.size() != windows)
            miss($sformatf("%0d counts in %0d windows", watch_counts.size(), windows));
    endtask

    // Continuous mode: helpers

    // A rate near the model's whose cycles in a window end in .3, clear of
    // a whole count and of a half
    function automatic real off_grid(input real hz, input logic [1:0] wsel);
        real seconds;
        seconds = window_cycles(wsel) * REFCLK_PERIOD * 1e-9;
        return ($floor(hz * seconds) + 0.3) / seconds;
    endfunction

    function automatic real cycles_in_window(input real hz, input logic [1:0] wsel);
        return hz * window_cycles(wsel) * REFCLK_PERIOD * 1e-9;
    endfunction

    // the oscillator starts an eighth of its period later for each phase
    function automatic realtime phase_delay(input real hz, input int phase);
        return SETTLE_DELAY + phase * 1e9 / hz / 8.0;
    endfunction

    task automatic at_time(input realtime when);
        if (when > $realtime) #(when - $realtime);
    endtask

    // error of the mean of the first 16 counts against f times the window
    function automatic real mean_of_16_error(input real hz, input logic [1:0] wsel);
        longint sum = 0;
        for (int index = 0; index < 16; index++) sum += watch_counts[index];
        return sum / 16.0 - cycles_in_window(hz, wsel);
    endfunction

    // Continuous mode: cases

    real cont_error_low   = 1e9;
    real cont_error_high  = -1e9;
    real single_error_low  = 1e9;
    real single_error_high = -1e9;
    int  cont_phases_done   = 0;
    int  single_phases_done = 0;

    // Back-to-back windows at eight start phases, untrimmed or trimmed. The
    // temperature channel (tsel) gives raw counts whatever codes are loaded.
    task automatic cont_run(input string name, input real hz, input logic [1:0] wsel, input int windows,
                            input int phases, input logic [15:0] gain, input logic [11:0] offset,
                            input logic tsel, input bit keep_errors);
        bit          seen;
        int          worst = 0;
        real         error, error_low = 1e9, error_high = -1e9;
        longint      periods = 0;
        int          delay_low = 1000, delay_high = -1000;
        logic [15:0] gain_applied;
        gain_applied = tsel ? 16'd0 : gain;
        begin_case(name);
        for (int phase = 0; phase < phases; phase++) begin
            power_down;
            load_codes(gain, offset);
            TSEL = tsel;
            wake_at(1'b0, 1'b1, wsel, hz, phase_delay(hz, phase));
            watch_start(wsel, gain_applied, offset);
            watch_wait_open(64 + (tsel ? tsel_wait_cycles() : 0), seen);
            watch_until(windows);
            if (case_miss == "" && watch_counts.size() >= 16) begin
                error = mean_of_16_error(hz, wsel);
                if (error < error_low) error_low = error;
                if (error > error_high) error_high = error;
                if (gain_applied == 16'd0 && (error > 2.0 / 16.0 || error < -2.0 / 16.0))
                    miss($sformatf("mean of 16 counts off by %0.3f", error));
            end
            if (watch_worst > worst) worst = watch_worst;
            if (watch_edges.size() > 1) periods = watch_edges[watch_edges.size() - 1] - watch_edges[0];
            foreach (watch_delays[index]) begin
                if (watch_delays[index] < delay_low) delay_low = watch_delays[index];
                if (watch_delays[index] > delay_high) delay_high = watch_delays[index];
            end
            if (case_miss != "") begin
                case_miss = $sformatf("%s (phase %0d of %0d)", case_miss, phase, phases);
                break;
            end
            if (keep_errors) begin
                if (error_low < cont_error_low) cont_error_low = error_low;
                if (error_high > cont_error_high) cont_error_high = error_high;
                cont_phases_done++;
            end
        end
        if (gain_applied == 16'd0)
            case_note = $sformatf("%0d phases x %0d windows of %0.2f cycles at %0.5f MHz, %0d periods a run, running sum off the edges by at most %0d at every window, mean of 16 off by %+0.3f to %+0.3f",
                                  phases, windows, cycles_in_window(hz, wsel), hz * 1e-6, periods, worst,
                                  error_low, error_high);
        else
            case_note = $sformatf("%0d phases x %0d windows of %0.2f cycles at %0.5f MHz, each count the trim of a raw count that keeps the running sum within 1, delays %0d to %0d cycles",
                                  phases, windows, cycles_in_window(hz, wsel), hz * 1e-6, delay_low, delay_high);
        power_down;
        TSEL = 1'b0;
        load_codes(16'd0, 12'd0);
        end_case;
    endtask

    // single conversions at the same rate and phases, sixteen at each
    task automatic single_fixed_error(input string name, input real hz, input logic [1:0] wsel, input int phases);
        int  counts[16];
        real error, error_low = 1e9, error_high = -1e9;
        begin_case(name);
        for (int phase = 0; phase < phases; phase++) begin
            for (int conversion = 0; conversion < 16; conversion++) begin
                window_falls = 0;
                done_rises   = 0;
                power_down;
                wake_at(1'b0, 1'b0, wsel, hz, phase_delay(hz, phase));
                expect_done(wsel);
                check_window(wsel);
                check_count(hz, wsel);
                if (SEQ !== 2'd1) miss($sformatf("SEQ %0d after one conversion", SEQ));
                counts[conversion] = COUNT;
                if (counts[conversion] != counts[0])
                    miss($sformatf("COUNT %0d, then %0d at the same phase", counts[0], counts[conversion]));
                if (case_miss != "") break;
            end
            if (case_miss != "") begin
                case_miss = $sformatf("%s (phase %0d of %0d)", case_miss, phase, phases);
                break;
            end
            error = 0.0;
            foreach (counts[conversion]) error += counts[conversion];
            error = error / 16.0 - cycles_in_window(hz, wsel);
            if (error < error_low) error_low = error;
            if (error > error_high) error_high = error;
        end
        if (case_miss == "") begin
            if (error_low < single_error_low) single_error_low = error_low;
            if (error_high > single_error_high) single_error_high = error_high;
            single_phases_done += phases;
        end
        case_note = $sformatf("%0d phases x 16 conversions of %0.2f cycles at %0.5f MHz, each phase one count, mean of 16 off by %+0.3f to %+0.3f",
                              phases, cycles_in_window(hz, wsel), hz * 1e-6, error_low, error_high);
        end_case;
    endtask

    // the two figures side by side, for the datasheet
    task automatic mean_of_16_compared(input string name, input real hz, input logic [1:0] wsel, input int phases);
        begin_case(name);
        if (cont_phases_done != phases || single_phases_done != phases)
            miss($sformatf("figures from %0d and %0d of %0d phases", cont_phases_done, single_phases_done, phases));
        else if (cont_error_low < -2.0 / 16.0 || cont_error_high > 2.0 / 16.0)
            miss($sformatf("continuous mean of 16 off by %+0.3f to %+0.3f", cont_error_low, cont_error_high));
        else if (single_error_low < -1.0 || single_error_high > 1.0)
            miss($sformatf("single mean of 16 off by %+0.3f to %+0.3f", single_error_low, single_error_high));
        case_note = $sformatf("mean of 16 counts against f x %0d us = %0.2f over %0d phases: continuous %+0.3f to %+0.3f, single %+0.3f to %+0.3f",
                              window_cycles(wsel) / 4, cycles_in_window(hz, wsel), phases,
                              cont_error_low, cont_error_high, single_error_low, single_error_high);
        end_case;
    endtask

    // Over range for two windows in the middle of a run: they read 4095,
    // not the 14-bit difference cut to 12 bits
    task automatic cont_over_range(input string name, input real hz, input real fast_hz);
        bit seen;
        begin_case(name);
        power_down;
        wake_at(1'b0, 1'b1, 2'b10, hz, SETTLE_DELAY);
        watch_start(2'b10, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        at_time(boundary_time(1) + 100.5 * REFCLK_PERIOD);
        set_oscillator(fast_hz);
        at_time(boundary_time(4) + 120.5 * REFCLK_PERIOD);
        set_oscillator(hz);
        watch_until(7);
        if (case_miss == "" && (watch_counts[2] != 4095 || watch_counts[3] != 4095))
            miss($sformatf("counts 3 and 4 are %0d and %0d, not 4095", watch_counts[2], watch_counts[3]));
        if (case_miss == "")
            case_note = $sformatf("counts %0d %0d %0d %0d %0d %0d %0d, windows 3 and 4 hold %0.0f cycles each",
                                  watch_counts[0], watch_counts[1], watch_counts[2], watch_counts[3],
                                  watch_counts[4], watch_counts[5], watch_counts[6], cycles_in_window(fast_hz, 2'b10));
        end_case;
    endtask

    // The host reads SEQ, the upper and the lower six bits of COUNT and SEQ
    // again, each read a spacing apart, and retries if SEQ moved. A step of
    // SEQ by more than one tells it how many counts it missed.
    int host_values[$];
    int host_indices[$];
    int host_missed;
    int host_retries;
    int host_true;

    task automatic host_poll(input realtime period, input realtime spacing, input int polls);
        logic [1:0] last_seq, first_seq, second_seq;
        logic [5:0] upper, lower;
        int         index, step;
        realtime    start;
        start = $realtime;
        host_values.delete();
        host_indices.delete();
        host_missed  = 0;
        host_retries = 0;
        last_seq     = 2'd0;
        index        = 0;
        for (int poll = 0; poll < polls; poll++) begin
            at_time(start + (poll + 1) * period);
            first_seq = SEQ;
            host_true = watch_counts.size();
            if (first_seq === last_seq) continue;
            for (int attempt = 0; attempt < 3; attempt++) begin
                first_seq = SEQ;
                host_true = watch_counts.size();
                #(spacing);
                upper = COUNT[11:6];
                #(spacing);
                lower = COUNT[5:0];
                #(spacing);
                second_seq = SEQ;
                if (second_seq === first_seq) break;
                host_retries++;
            end
            step = int'(2'(first_seq - last_seq));
            host_missed += step - 1;
            index += step;
            last_seq = first_seq;
            host_values.push_back({upper, lower});
            host_indices.push_back(index);
            if (index != host_true)
                miss($sformatf("poll %0d counts %0d writes from SEQ, %0d were written", poll, index, host_true));
        end
    endtask

    // Misses: 0 none allowed, 1 at least one needed, -1 either, each seen from SEQ
    task automatic cont_host(input string name, input real hz, input realtime period, input int polls,
                             input int misses);
        bit seen;
        int windows;
        begin_case(name);
        power_down;
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        #37;
        host_poll(period, 800.0, polls);
        windows = int'($floor(($realtime - watch_t0) / (64 * REFCLK_PERIOD))) + 1;
        watch_until(windows);
        foreach (host_values[read]) begin
            if (host_indices[read] < 1 || host_indices[read] > watch_counts.size())
                miss($sformatf("read %0d is of count %0d, %0d written", read, host_indices[read], watch_counts.size()));
            else if (host_values[read] != watch_counts[host_indices[read] - 1])
                miss($sformatf("read %0d gives %0d, count %0d was %0d", read, host_values[read],
                               host_indices[read], watch_counts[host_indices[read] - 1]));
        end
        if (misses > 0 && host_missed == 0)
            miss("a slow host saw no miss");
        if (misses == 0 && host_missed != 0)
            miss($sformatf("a host polling each window missed %0d counts", host_missed));
        if (misses == 0 && host_values.size() < host_true - 1)
            miss($sformatf("host read %0d of %0d counts", host_values.size(), host_true));
        case_note = $sformatf("%0d polls %0.1f us apart over %0d windows: %0d counts read whole, %0d missed and seen from SEQ, %0d retries",
                              polls, period * 1e-3, windows, host_values.size(), host_missed, host_retries);
        end_case;
    endtask

    // The oscillator stops some time after a boundary and restarts a number
    // of windows later. Windows around the stop read 0, SEQ still steps
    // once a window, and counts resume.
    task automatic cont_oscillator_stops(input string name, input real hz, input realtime after_boundary,
                                         input real stopped_windows, input logic [15:0] gain,
                                         input logic [11:0] offset);
        bit seen;
        int windows = 10;
        int zeros_needed;
        begin_case(name);
        power_down;
        load_codes(gain, offset);
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, gain, offset);
        watch_wait_open(64, seen);
        at_time(boundary_time(3) + after_boundary);
        stop_from = $realtime;
        set_oscillator(0.0);
        at_time(stop_from + stopped_windows * 64 * REFCLK_PERIOD);
        stop_to = $realtime;
        set_oscillator(hz);
        watch_until(windows);
        zeros_needed = int'($floor(stopped_windows));
        if (watch_zeros < zeros_needed)
            miss($sformatf("%0d windows read 0 across %0.1f stopped windows", watch_zeros, stopped_windows));
        for (int index = windows - 3; index < windows; index++)
            if (watch_counts[index] == 0) miss($sformatf("count %0d still 0 after the restart", index + 1));
        case_note = $sformatf("stopped %0.0f ns after boundary 3 for %0.1f windows: %0d zeros, counts %0d to %0d resume",
                              after_boundary, stopped_windows, watch_zeros, windows - 2, windows);
        power_down;
        load_codes(16'd0, 12'd0);
        end_case;
    endtask

    // Changes of CONT, TM, WSEL and EN inside a window

    task automatic check_restart(input realtime t_change, input bit done_was_high);
        if (window_falls == 0 || t_window_fall < t_change || t_window_fall - t_change > RESTART_LIMIT)
            miss("WINDOW did not close at the change");
        else if (done_was_high && (done_falls == 0 || t_done_fall < t_change || t_done_fall - t_change > RESTART_LIMIT))
            miss("DONE did not drop at the change");
        else if (DONE !== 1'b0)
            miss("DONE high after the change");
    endtask

    task automatic change_inputs(input logic tm, input logic cont, input logic [1:0] wsel, output realtime t_change);
        at_clear_time;
        TM       = tm;
        CONT     = cont;
        WSEL     = wsel;
        t_change = $realtime;
    endtask

    // A change in the window restarts the conversion as back-to-back windows: CONT raised in a
    // single conversion, or TM lowered in test mode with CONT already high.
    task automatic restart_into_cont(input string name, input real hz, input logic tm, input int counts);
        bit      seen;
        realtime t_change;
        begin_case(name);
        power_down;
        wake_at(tm, tm, 2'b00, hz, SETTLE_DELAY);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(32);
        window_falls = 0;
        change_inputs(1'b0, 1'b1, 2'b00, t_change);
        wait_cycles(4);
        check_restart(t_change, 1'b0);
        watch_start(2'b00, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        watch_until(counts);
        if (case_miss == "")
            case_note = $sformatf("WINDOW fell %0.0f ns after the change, then %0d counts, running sum off the edges by at most %0d",
                                  t_window_fall - t_change, counts, watch_worst);
        end_case;
    endtask

    // back-to-back windows, CONT lowered in a window: one single conversion follows
    task automatic cont_lowered_in_window(input real hz);
        bit         seen;
        realtime    t_change;
        logic [1:0] seq_before;
        begin_case("cont_lowered_mid_window");
        power_down;
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        at_time(boundary_time(3) + 32 * REFCLK_PERIOD);
        watch_until(3);
        seq_before = SEQ;
        window_falls = 0;
        window_rises = 0;
        done_falls   = 0;
        done_rises   = 0;
        change_inputs(1'b0, 1'b0, 2'b00, t_change);
        wait_cycles(4);
        check_restart(t_change, 1'b1);
        expect_done(2'b00);
        check_window(2'b00);
        check_count(hz, 2'b00);
        wait_cycles(64 + 40);
        if (window_rises != 1) miss($sformatf("%0d windows after CONT fell", window_rises));
        else if (done_rises != 1) miss($sformatf("DONE rose %0d times after CONT fell", done_rises));
        else if (SEQ !== seq_before + 2'd1) miss($sformatf("SEQ went from %0d to %0d", seq_before, SEQ));
        if (case_miss == "") case_note = {case_note, ", one single conversion after 3 counts"};
        end_case;
    endtask

    // back-to-back windows, TM raised in a window: one raw test-mode conversion follows
    task automatic cont_tm_raised_in_window(input real hz);
        bit         seen;
        realtime    t_change;
        logic [1:0] seq_before;
        begin_case("cont_tm_raised_mid_window");
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, PART_GAIN, PART_OFFSET);
        watch_wait_open(64, seen);
        at_time(boundary_time(2) + 40 * REFCLK_PERIOD);
        watch_until(2);
        seq_before = SEQ;
        window_falls = 0;
        window_rises = 0;
        done_falls   = 0;
        done_rises   = 0;
        tp_rises     = 0;
        change_inputs(1'b1, 1'b1, 2'b00, t_change);
        wait_cycles(4);
        check_restart(t_change, 1'b1);
        expect_trimmed_done(2'b00);
        check_window(2'b00);
        check_count(hz, 2'b00);
        wait_cycles(64 + 40);
        if (window_rises != 1) miss($sformatf("%0d windows after TM rose", window_rises));
        else if (done_rises != 1) miss($sformatf("DONE rose %0d times after TM rose", done_rises));
        else if (SEQ !== seq_before + 2'd1) miss($sformatf("SEQ went from %0d to %0d", seq_before, SEQ));
        else if (tp_rises == 0) miss("TP idle in test mode");
        if (case_miss == "") case_note = {case_note, ", one raw test-mode conversion after 2 counts"};
        power_down;
        load_codes(16'd0, 12'd0);
        end_case;
    endtask

    task automatic cont_wsel_changed_in_window(input real hz);
        bit         seen;
        realtime    t_change;
        logic [1:0] seq_before;
        begin_case("cont_wsel_change_mid_window");
        power_down;
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        at_time(boundary_time(2) + 40 * REFCLK_PERIOD);
        watch_until(2);
        seq_before   = SEQ;
        window_falls = 0;
        done_falls   = 0;
        change_inputs(1'b0, 1'b1, 2'b01, t_change);
        wait_cycles(4);
        check_restart(t_change, 1'b1);
        watch_start(2'b01, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        watch_until(4);
        if (case_miss == "" && seq_before !== 2'd2) miss($sformatf("SEQ %0d after two counts", seq_before));
        if (case_miss == "")
            case_note = $sformatf("DONE fell %0.0f ns after the change, then 4 counts of 32 us, running sum off the edges by at most %0d",
                                  t_done_fall - t_change, watch_worst);
        end_case;
    endtask

    // EN low for 40 ns in a window: everything clears at once, SEQ included
    task automatic cont_en_glitch_in_window(input real hz);
        bit seen;
        begin_case("cont_en_glitch_mid_window");
        power_down;
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        at_time(boundary_time(3) + 40 * REFCLK_PERIOD);
        watch_until(3);
        at_clear_time;
        EN = 1'b0;
        #40;
        if (WINDOW !== 1'b0 || DONE !== 1'b0 || COUNT !== 12'd0 || SEQ !== 2'd0)
            miss($sformatf("WINDOW %b, DONE %b, COUNT %0d, SEQ %0d with EN low", WINDOW, DONE, COUNT, SEQ));
        EN = 1'b1;
        watch_start(2'b00, 16'd0, 12'd0);
        watch_wait_open(64, seen);
        watch_until(4);
        if (case_miss == "")
            case_note = $sformatf("outputs cleared with EN low, then 4 counts from SEQ 0, running sum off the edges by at most %0d",
                                  watch_worst);
        end_case;
    endtask

    // In test mode CONT is ignored, whether high at EN or changed in the window or after DONE.
    task automatic cont_in_test_mode(input real hz);
        bit seen;
        begin_case("cont_ignored_in_test_mode");
        power_down;
        done_falls = 0;
        wake_at(1'b1, 1'b1, 2'b00, hz, SETTLE_DELAY);
        expect_done(2'b00);
        check_window(2'b00);
        check_count(hz, 2'b00);
        wait_cycles(64 + 40);
        if (window_rises != 1) miss($sformatf("%0d windows with TM and CONT high", window_rises));
        else if (done_rises != 1 || done_falls != 0) miss($sformatf("DONE rose %0d and fell %0d times", done_rises, done_falls));
        else if (SEQ !== 2'd1) miss($sformatf("SEQ %0d after one conversion", SEQ));
        power_down;
        end_case;

        begin_case("cont_change_in_test_mode");
        power_down;
        wake_at(1'b1, 1'b0, 2'b00, hz, SETTLE_DELAY);
        wait_window(40, seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(20);
        at_clear_time;
        CONT = 1'b1;
        wait_cycles(20);
        at_clear_time;
        CONT = 1'b0;
        expect_done(2'b00);
        check_window(2'b00);
        check_count(hz, 2'b00);
        at_clear_time;
        CONT = 1'b1;
        wait_cycles(64 + 40);
        if (window_rises != 1) miss($sformatf("%0d windows", window_rises));
        else if (done_rises != 1 || done_falls != 0) miss($sformatf("DONE rose %0d and fell %0d times", done_rises, done_falls));
        else if (SEQ !== 2'd1) miss($sformatf("SEQ %0d after one conversion", SEQ));
        if (case_miss == "") case_note = {case_note, ", CONT toggled in the window and raised after DONE"};
        power_down;
        CONT = 1'b0;
        end_case;
    endtask

    // SEQ steps once with each single COUNT, timeouts included, and EN low clears it
    task automatic seq_single(input real hz);
        bit         seen;
        realtime    t_change;
        logic [1:0] wsel_next;
        begin_case("seq_single_conversions");
        power_down;
        if (SEQ !== 2'd0) miss($sformatf("SEQ %0d with EN low", SEQ));
        wake(1'b0, 2'b00, hz);
        for (int conversion = 1; conversion <= 5; conversion++) begin
            expect_done(WSEL);
            wait_cycles(2);
            if (SEQ !== 2'(conversion)) miss($sformatf("SEQ %0d after %0d conversions", SEQ, conversion));
            wsel_next = (WSEL == 2'b00) ? 2'b01 : 2'b00;
            change_mode(1'b0, wsel_next, t_change);
            wait_cycles(4);
        end
        power_down;
        if (SEQ !== 2'd0) miss($sformatf("SEQ %0d with EN low", SEQ));
        wake(1'b0, 2'b00, 0.0);
        wait_cycles(2 + 32 + 8);
        if (DONE !== 1'b1 || SEQ !== 2'd1) miss($sformatf("DONE %b, SEQ %0d after the ready timeout", DONE, SEQ));
        power_down;
        wake(1'b0, 2'b00, hz);
        wait_window(40, seen);
        wait_cycles(20);
        set_oscillator(0.0);
        expect_done(2'b00);
        if (COUNT !== 12'd0 || SEQ !== 2'd1) miss($sformatf("COUNT %0d, SEQ %0d after the drain timeout", COUNT, SEQ));
        if (case_miss == "") case_note = "SEQ 1 to 5 modulo 4 over five conversions, 0 with EN low, 1 after each timeout";
        power_down;
        end_case;
    endtask

    // Temperature channel

    // The trim codes stay loaded in these cases, so that a raw count and a
    // trimmed one differ by some hundreds.

    task automatic change_channel(input logic tsel, output realtime t_change);
        at_clear_time;
        TSEL     = tsel;
        t_change = $realtime;
    endtask

    task automatic check_channel_count(input real hz, input logic [1:0] wsel);
        if (TSEL) check_count(hz, wsel);
        else      check_trimmed(hz, wsel, PART_GAIN, PART_OFFSET, -1, -1);
    endtask

    // a raw count skips the multiply, so DONE comes no later than untrimmed
    task automatic check_raw_delay;
        realtime delay;
        delay = t_done_rise - t_window_fall;
        if (done_rises == 0 || window_falls == 0)
            return;
        if (raw_done_delay < 0.0)
            miss("no untrimmed DONE to compare with");
        else if (delay > raw_done_delay)
            miss($sformatf("DONE %0.2f us after the window, untrimmed %0.2f us", delay * 1e-3, raw_done_delay * 1e-3));
        else
            case_note = {case_note, $sformatf(", DONE %0.2f us after the window", delay * 1e-3)};
    endtask

    task automatic check_reopen(input realtime t_change);
        if (window_rises == 0)
            miss("WINDOW never opened after the change");
        else if (t_window_rise - t_change < wake_cycles() * REFCLK_PERIOD)
            miss($sformatf("WINDOW opened %0.0f ns after the change", t_window_rise - t_change));
    endtask

    task automatic end_temperature_case;
        power_down;
        TSEL = 1'b0;
        load_codes(16'd0, 12'd0);
        end_case;
    endtask

    // TSEL high gives the raw count whatever the codes, in test mode too,
    // where TP runs and CONT is still ignored
    task automatic temperature_conversion(input string name, input real hz, input logic tm, input logic cont,
                                          input logic [1:0] wsel);
        begin_case(name);
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        TSEL = 1'b1;
        wake_at(tm, cont, wsel, hz, SETTLE_DELAY);
        expect_done(wsel);
        check_open;
        check_window(wsel);
        check_count(hz, wsel);
        check_raw_delay;
        if (!tm) check_tp_idle;
        else if (tp_rises == 0) miss("TP idle in test mode");
        wait_cycles(64 + 40);
        check_one_done;
        if (window_rises != 1) miss($sformatf("%0d windows", window_rises));
        else if (SEQ !== 2'd1) miss($sformatf("SEQ %0d after one conversion", SEQ));
        end_temperature_case;
    endtask

    // TSEL changed halfway through a single conversion: it restarts, and the
    // new count is raw or trimmed as TSEL now says
    task automatic tsel_change_in_window(input string name, input real hz, input logic tsel);
        bit      seen;
        realtime t_change;
        begin_case(name);
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        TSEL = ~tsel;
        wake(1'b0, 2'b00, hz);
        wait_window(40 + wake_cycles(), seen);
        if (!seen) miss("WINDOW never opened");
        wait_cycles(32);
        window_falls = 0;
        window_rises = 0;
        change_channel(tsel, t_change);
        wait_cycles(4);
        check_restart(t_change, 1'b0);
        expect_trimmed_done(2'b00);
        check_reopen(t_change);
        check_window(2'b00);
        check_channel_count(hz, 2'b00);
        wait_cycles(4);
        check_one_done;
        end_temperature_case;
    endtask

    task automatic tsel_change_after_done(input string name, input real hz, input logic tsel);
        realtime t_change;
        begin_case(name);
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        TSEL = ~tsel;
        wake(1'b0, 2'b00, hz);
        expect_trimmed_done(2'b00);
        check_channel_count(hz, 2'b00);
        window_rises = 0;
        change_channel(tsel, t_change);
        wait_cycles(4);
        if (done_falls == 0 || t_done_fall < t_change || t_done_fall - t_change > RESTART_LIMIT)
            miss("DONE did not drop at the change");
        expect_trimmed_done(2'b00);
        check_reopen(t_change);
        check_window(2'b00);
        check_channel_count(hz, 2'b00);
        end_temperature_case;
    endtask

    // TSEL toggled with EN low leaves the outputs cleared, and the next
    // conversion takes TSEL as it is when EN rises, with no restart. TSEL
    // ends high in the first run and low in the second.
    task automatic tsel_change_with_en_low(input real hz);
        string notes[2];
        begin_case("tsel_change_with_en_low");
        for (int run = 0; run < 2; run++) begin
            power_down;
            load_codes(PART_GAIN, PART_OFFSET);
            for (int toggle = 0; toggle < 3; toggle++) begin
                at_clear_time;
                TSEL = ~TSEL;
                wait_cycles(3);
                if (WINDOW !== 1'b0 || DONE !== 1'b0 || COUNT !== 12'd0 || SEQ !== 2'd0)
                    miss($sformatf("WINDOW %b, DONE %b, COUNT %0d, SEQ %0d with EN low", WINDOW, DONE, COUNT, SEQ));
            end
            window_rises = 0;
            done_rises   = 0;
            done_falls   = 0;
            wake(1'b0, 2'b00, hz);
            expect_trimmed_done(2'b00);
            check_open;
            check_window(2'b00);
            check_channel_count(hz, 2'b00);
            wait_cycles(4);
            if (window_rises != 1 || done_rises != 1 || done_falls != 0)
                miss($sformatf("%0d windows, DONE rose %0d and fell %0d times with TSEL %b", window_rises,
                               done_rises, done_falls, TSEL));
            notes[run] = $sformatf("TSEL %b: %s, window %0.0f ns after EN", TSEL, case_note, t_window_rise - t_en);
        end
        case_note = {notes[0], "; ", notes[1]};
        end_temperature_case;
    endtask

    // TSEL rises after EN while the oscillator is still starting, so the wait
    // starts again from the change and the ptat gets its whole settle time
    task automatic tsel_raised_in_wake(input real hz);
        realtime t_change;
        begin_case("tsel_raised_in_wake_wait");
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        wake_at(1'b0, 1'b0, 2'b00, hz, 2000.0);
        change_channel(1'b1, t_change);
        if (window_rises != 0) miss("WINDOW opened before TSEL rose");
        expect_done(2'b00);
        check_reopen(t_change);
        check_window(2'b00);
        check_count(hz, 2'b00);
        wait_cycles(4);
        check_one_done;
        if (case_miss == "")
            case_note = {case_note, $sformatf(", window %0.0f ns after TSEL rose", t_window_rise - t_change)};
        end_temperature_case;
    endtask

    // With the oscillator ready before the wake wait ends, the window opens
    // exactly TSEL_WAKE_CYCLES later with TSEL high, from EN and from a
    // restart, and no later with TSEL low. At 40 MHz a REFCLK cycle holds ten
    // oscillator periods, so every run sees the same phases.
    localparam real WAKE_TEST_HZ = 40e6;

    task automatic tsel_wake_from_en;
        bit      seen;
        realtime opened[2];
        realtime extra;
        begin_case("tsel_wake_wait_from_en");
        for (int tsel = 0; tsel < 2; tsel++) begin
            power_down;
            TSEL = tsel[0];
            wake_at(1'b0, 1'b0, 2'b00, WAKE_TEST_HZ, 10.0);
            wait_window(40 + wake_cycles(), seen);
            if (!seen) miss($sformatf("WINDOW never opened with TSEL %0d", tsel));
            opened[tsel] = t_window_rise - t_en;
        end
        extra = opened[1] - opened[0];

        // two reset synchroniser flip-flops, then the 3-cycle wake wait
        if (opened[0] > 5 * REFCLK_PERIOD)
            miss($sformatf("window %0.0f ns after EN with TSEL low", opened[0]));
        else if (not_exactly(extra, tsel_wait_cycles() * REFCLK_PERIOD))
            miss($sformatf("window %0.0f ns later with TSEL high, not %0d REFCLK periods", extra, tsel_wait_cycles()));
        else
            case_note = $sformatf("window %0.0f ns after EN, %0.0f ns later with TSEL high", opened[0], extra);
        end_temperature_case;
    endtask

    // The reference is a change of WSEL at TSEL low. TSEL raised, or held high
    // across a change of WSEL, adds the wait, and TSEL lowered does not.
    task automatic tsel_wake_from_restart;
        bit      seen;
        realtime t_change;
        realtime reopened[4];
        realtime extra;
        logic    tsel_from[4] = '{1'b0, 1'b1, 1'b0, 1'b1};
        logic    tsel_to[4]   = '{1'b0, 1'b1, 1'b1, 1'b0};
        begin_case("tsel_wake_wait_from_restart");
        foreach (tsel_from[run]) begin
            power_down;
            TSEL = tsel_from[run];
            wake_at(1'b0, 1'b0, 2'b00, WAKE_TEST_HZ, 10.0);
            wait_window(40 + wake_cycles(), seen);
            if (!seen) miss("WINDOW never opened");
            wait_cycles(32);
            at_clear_time;
            if (tsel_from[run] == tsel_to[run]) WSEL = 2'b01;
            else                                 TSEL = tsel_to[run];
            t_change     = $realtime;
            window_rises = 0;
            wait_cycles(4);
            wait_window(40 + wake_cycles(), seen);
            if (!seen || window_rises == 0) miss("WINDOW never opened after the change");
            reopened[run] = t_window_rise - t_change;
        end
        extra = tsel_wait_cycles() * REFCLK_PERIOD;

        if (not_exactly(reopened[1] - reopened[0], extra))
            miss($sformatf("window %0.0f ns after a change of WSEL at TSEL high, %0.0f ns at TSEL low",
                           reopened[1], reopened[0]));
        else if (not_exactly(reopened[2] - reopened[0], extra))
            miss($sformatf("window %0.0f ns after TSEL rose, %0.0f ns after a change of WSEL", reopened[2], reopened[0]));
        else if (not_exactly(reopened[3] - reopened[0], 0.0))
            miss($sformatf("window %0.0f ns after TSEL fell, %0.0f ns after a change of WSEL", reopened[3], reopened[0]));
        else
            case_note = $sformatf("window %0.0f ns after a change of WSEL or a fall of TSEL, %0.0f ns after a rise of TSEL or a change of WSEL at TSEL high",
                                  reopened[0], reopened[2]);
        end_temperature_case;
    endtask

    // back-to-back windows, TSEL changed in a window: the run restarts on the
    // other channel, raw or trimmed
    task automatic cont_tsel_changed_in_window(input string name, input real hz, input logic tsel);
        bit      seen;
        realtime t_change;
        string   kind;
        kind = tsel ? "raw" : "trimmed";
        begin_case(name);
        power_down;
        load_codes(PART_GAIN, PART_OFFSET);
        TSEL = ~tsel;
        wake_at(1'b0, 1'b1, 2'b00, hz, SETTLE_DELAY);
        watch_start(2'b00, TSEL ? 16'd0 : PART_GAIN, PART_OFFSET);
        watch_wait_open(64 + wake_cycles(), seen);
        at_time(boundary_time(2) + 40 * REFCLK_PERIOD);
        watch_until(2);
        window_falls = 0;
        done_falls   = 0;
        change_channel(tsel, t_change);
        wait_cycles(4);
        check_restart(t_change, 1'b1);
        watch_start(2'b00, TSEL ? 16'd0 : PART_GAIN, PART_OFFSET);
        watch_wait_open(64 + wake_cycles(), seen);
        if (seen && watch_t0 - t_change < wake_cycles() * REFCLK_PERIOD)
            miss($sformatf("first boundary %0.0f ns after the change", watch_t0 - t_change));
        watch_until(4);
        if (case_miss == "")
            case_note = $sformatf("DONE fell %0.0f ns after the change, first boundary %0.0f ns after it, then 4 %s counts",
                                  t_done_fall - t_change, watch_t0 - t_change, kind);
        end_temperature_case;
    endtask

    // Run

    initial begin
        if (!$value$plusargs("f_low_hz=%f", f_low) ||
            !$value$plusargs("f_mid_hz=%f", f_mid) ||
            !$value$plusargs("f_high_hz=%f", f_high))
            $fatal(1, "oscillator frequencies missing (+f_low_hz, +f_mid_hz, +f_high_hz)");

        // EN starts unknown and falls, as at power-up
        #1;
        EN = 1'b0;

        conversion("window_16us_0v7", f_low, 2'b00);
        conversion("window_16us_1v0", f_mid, 2'b00);
        conversion("window_16us_1v3", f_high, 2'b00);
        conversion("window_32us_0v7", f_low, 2'b01);
        conversion("window_32us_1v0", f_mid, 2'b01);
        conversion("window_32us_1v3", f_high, 2'b01);
        conversion("window_64us_0v7", f_low, 2'b10);
        conversion("window_64us_1v0", f_mid, 2'b10);
        conversion("window_64us_1v3", f_high, 2'b11);
        saturation;

        dead_oscillator("dead_oscillator", 16'd0, 12'd0);
        oscillator_stops("oscillator_stops_in_window", 16'd0, 12'd0);
        slow_oscillator("slow_oscillator_500khz", 0.5e6);
        slow_oscillator("slow_oscillator_1500khz", 1.5e6);
        slowed_oscillator("slowed_to_250khz_in_window", 0.25e6);
        slowed_oscillator("slowed_to_600khz_in_window", 0.6e6);

        change_in_window("tm_change_mid_window_2mhz", 2e6, 1'b1, 2'b00);
        change_in_window("wsel_change_mid_window_2mhz", 2e6, 1'b0, 2'b01);
        change_after_done("tm_change_after_done_2mhz", 2e6, 1'b1, 2'b00);
        change_after_done("wsel_change_after_done_2mhz", 2e6, 1'b0, 2'b10);
        change_with_stalled_clock;
        change_at_open_slowed_clock;

        en_glitch_in_window;
        en_glitch_after_done;

        tp_test_mode;
        tp_normal_mode;

        untrimmed_conversion("trim_gain_zero", f_mid, 1'b0, 2'b00, 16'd0, PART_OFFSET);
        untrimmed_conversion("trim_test_mode", f_mid, 1'b1, 2'b10, PART_GAIN, PART_OFFSET);

        trimmed_conversion("trim_16us_0v7", f_low, 2'b00, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_16us_1v0", f_mid, 2'b00, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_16us_1v3", f_high, 2'b00, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_32us_0v7", f_low, 2'b01, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_32us_1v0", f_mid, 2'b01, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_32us_1v3", f_high, 2'b01, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_64us_0v7", f_low, 2'b10, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_64us_1v0", f_mid, 2'b10, PART_GAIN, PART_OFFSET, -1, -1);
        trimmed_conversion("trim_64us_1v3", f_high, 2'b11, PART_GAIN, PART_OFFSET, -1, -1);

        // Known answers
        // 16.2 MHz over 16 us is 259.2, so raw 259 or 260. For 259:
        // 36700 x 4 x 259 = 38021200, plus 32768, over 65536 is 580.6, so 580 and 395 + 580 = 975.
        // For 260: 38200768 / 65536 is 582.9, so 977.
        trimmed_conversion("trim_known_answer_16us", 16.2e6, 2'b00, PART_GAIN, PART_OFFSET, 975, 977);
        // 10.3 MHz over 32 us is 329.6, so raw 329 or 330, with -200 mV (code 0xf38). For 329:
        // 36700 x 2 x 329 = 24148600, plus 32768, over 65536 is 368.98, so 368 and -200 + 368 = 168.
        // For 330: 24254768 / 65536 is 370.1, so 170.
        trimmed_conversion("trim_negative_offset_32us", 10.3e6, 2'b01, PART_GAIN, 12'hf38, 168, 170);

        // Held at the ends: about 304 - 2048 mV, and 2560 + 2047 mV
        trimmed_conversion("trim_held_at_0", 8.5e6, 2'b00, PART_GAIN, 12'h800, 0, 0);
        trimmed_conversion("trim_held_at_4095", 40e6, 2'b00, 16'hffff, 12'h7ff, 4095, 4095);

        // raw counts of 4095 and 0 pass uncorrected
        trimmed_conversion("trim_raw_saturated", 70e6, 2'b10, PART_GAIN, PART_OFFSET, 4095, 4095);
        dead_oscillator("trim_dead_oscillator", PART_GAIN, PART_OFFSET);
        oscillator_stops("trim_oscillator_stops", PART_GAIN, PART_OFFSET);
        trim_no_edges_in_window;

        trim_codes_changed;

        // Temperature channel
        temperature_conversion("tsel_raw_16us_1v0", f_mid, 1'b0, 1'b0, 2'b00);
        temperature_conversion("tsel_raw_64us_1v3", f_high, 1'b0, 1'b0, 2'b10);
        temperature_conversion("tsel_test_mode_raw_32us", f_mid, 1'b1, 1'b0, 2'b01);
        temperature_conversion("tsel_test_mode_cont_ignored", f_mid, 1'b1, 1'b1, 2'b00);
        tsel_change_in_window("tsel_raised_mid_window", f_mid, 1'b1);
        tsel_change_in_window("tsel_lowered_mid_window", f_mid, 1'b0);
        tsel_change_after_done("tsel_raised_after_done", f_mid, 1'b1);
        tsel_change_after_done("tsel_lowered_after_done", f_mid, 1'b0);
        tsel_change_with_en_low(f_mid);
        tsel_raised_in_wake(f_mid);
        tsel_wake_from_en;
        tsel_wake_from_restart;

        // Continuous mode
        f_cont = off_grid(f_mid, 2'b00);
        cont_run("cont_sum_16us_1v0", f_cont, 2'b00, 20, 8, 16'd0, 12'd0, 1'b0, 1'b1);
        single_fixed_error("single_fixed_error_16us_1v0", f_cont, 2'b00, 8);
        mean_of_16_compared("cont_against_single_mean_of_16", f_cont, 2'b00, 8);
        cont_run("cont_sum_32us_0v7", off_grid(f_low, 2'b01), 2'b01, 16, 2, 16'd0, 12'd0, 1'b0, 1'b0);
        cont_run("cont_past_4096_periods_64us_1v3", off_grid(f_high, 2'b11), 2'b11, 18, 2, 16'd0, 12'd0, 1'b0, 1'b0);
        cont_over_range("cont_over_range_64us", off_grid(f_high, 2'b10), 70e6);
        cont_run("cont_trim_16us_1v0", f_cont, 2'b00, 16, 2, PART_GAIN, PART_OFFSET, 1'b0, 1'b0);
        cont_run("cont_trim_64us_1v3", off_grid(f_high, 2'b10), 2'b10, 8, 2, PART_GAIN, PART_OFFSET, 1'b0, 1'b0);

        // A count is held one window, so the host's poll period and its
        // 2.4 us read together must fit in 16 us to read every count.
        cont_host("cont_host_polls_each_window", f_cont, 13500.0, 24, 0);
        cont_host("cont_host_read_overruns_window", f_cont, 15100.0, 20, -1);
        cont_host("cont_host_polls_too_slowly", f_cont, 27100.0, 12, 1);

        cont_oscillator_stops("cont_oscillator_stops_mid_window", f_cont, 32 * REFCLK_PERIOD, 2.0, 16'd0, 12'd0);
        cont_oscillator_stops("cont_oscillator_stops_after_boundary", f_cont, 40.0, 2.5, 16'd0, 12'd0);
        cont_oscillator_stops("cont_trim_oscillator_stops", f_cont, 32 * REFCLK_PERIOD, 2.0, PART_GAIN, PART_OFFSET);

        restart_into_cont("cont_raised_mid_window", f_cont, 1'b0, 6);
        cont_lowered_in_window(f_cont);
        cont_tm_raised_in_window(f_cont);
        restart_into_cont("cont_tm_lowered_mid_window", f_cont, 1'b1, 5);
        cont_wsel_changed_in_window(f_cont);
        cont_en_glitch_in_window(f_cont);
        cont_run("cont_tsel_16us_1v0", f_cont, 2'b00, 16, 2, PART_GAIN, PART_OFFSET, 1'b1, 1'b0);
        cont_run("cont_tsel_64us_1v3", off_grid(f_high, 2'b10), 2'b10, 16, 2, PART_GAIN, PART_OFFSET, 1'b1, 1'b0);
        cont_tsel_changed_in_window("cont_tsel_raised_mid_window", f_cont, 1'b1);
        cont_tsel_changed_in_window("cont_tsel_lowered_mid_window", f_cont, 1'b0);
        cont_in_test_mode(f_cont);
        seq_single(f_mid);

        $display("TOTAL %0d cases, %0d failed", cases_run, cases_failed);
        $finish(0);
    end

    // A hang ends the run without a total, which the runner takes as a crash.
    initial begin
        #40ms;
        $fatal(1, "watchdog: bench still running at 40 ms");
    end

endmodule
