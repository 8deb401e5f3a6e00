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
    logic [11:0] COUNT;
    logic        DONE;
    logic        TP;
    logic        WINDOW;

    // oscillator at 0.7, 1.0 and 1.3 V, from the model
    real f_low, f_mid, f_high;

    conv_ctrl dut (
        .REFCLK      (REFCLK),
        .EN          (EN),
        .TM          (TM),
        .WSEL        (WSEL),
        .CLKOSC      (CLKOSC),
        .TRIM_GAIN   (TRIM_GAIN),
        .TRIM_OFFSET (TRIM_OFFSET),
        .COUNT       (COUNT),
        .DONE        (DONE),
        .TP          (TP),
        .WINDOW      (WINDOW)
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

    always @(posedge CLKOSC) begin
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

    // EN rises with TM and WSEL already set, and the oscillator starts a little later
    task automatic wake(input logic tm, input logic [1:0] wsel, input real hz);
        at_clear_time;
        TM   = tm;
        WSEL = wsel;
        at_clear_time;
        EN = 1'b1;
        #(SETTLE_DELAY);
        set_oscillator(hz);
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

    function automatic int window_cycles(input logic [1:0] wsel);
        return (wsel == 2'b00) ? 64 : (wsel == 2'b01) ? 128 : 256;
    endfunction

    // wake wait, ready timeout and drain timeout around the window, with some slack
    function automatic int done_limit(input logic [1:0] wsel);
        return 2 + 32 + window_cycles(wsel) + 16 + 8;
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
        else if (length < window_cycles(wsel) * REFCLK_PERIOD - 0.001 ||
                 length > window_cycles(wsel) * REFCLK_PERIOD + 0.001)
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
        if (t_window_rise - t_en < 3.0 * REFCLK_PERIOD)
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

        $display("TOTAL %0d cases, %0d failed", cases_run, cases_failed);
        $finish(0);
    end

    // A hang ends the run without a total, which the runner takes as a crash.
    initial begin
        #10ms;
        $fatal(1, "watchdog: bench still running at 10 ms");
    end

endmodule
