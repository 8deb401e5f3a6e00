// Reset test of conv_ctrl: unknown output bits with EN low, clocks running and stopped

`timescale 1ns / 1ps

module conv_ctrl_reset_tb;

    localparam real REFCLK_PERIOD = 250.0;
    localparam real OSC_PERIOD    = 50.0;

    // Two instances power up side by side: one with both clocks held low,
    // one with both running. TM, WSEL, CONT, TSEL and the trim codes are left
    // unknown until the first conversion, as an undriven pin would be. The
    // running instance never gets trim codes, so its trimmed counts in
    // continuous mode are unknown until EN clears them, while its temperature
    // counts are raw and known.

    logic        refclk_stopped = 1'b0;
    logic        osc_stopped    = 1'b0;
    logic        en_stopped;
    logic        tm_stopped;
    logic [1:0]  wsel_stopped;
    logic [15:0] gain_stopped;
    logic [11:0] offset_stopped;
    logic        cont_stopped;
    logic        tsel_stopped;
    logic [11:0] count_stopped;
    logic        done_stopped, tp_stopped, window_stopped;
    logic [1:0]  seq_stopped;

    logic        refclk_running = 1'b0;
    logic        osc_running    = 1'b0;
    logic        en_running;
    logic        tm_running;
    logic [1:0]  wsel_running;
    logic [15:0] gain_running;
    logic [11:0] offset_running;
    logic        cont_running;
    logic        tsel_running;
    logic [11:0] count_running;
    logic        done_running, tp_running, window_running;
    logic [1:0]  seq_running;

    conv_ctrl stopped (
        .REFCLK      (refclk_stopped),
        .EN          (en_stopped),
        .TM          (tm_stopped),
        .WSEL        (wsel_stopped),
        .CLKOSC      (osc_stopped),
        .TRIM_GAIN   (gain_stopped),
        .TRIM_OFFSET (offset_stopped),
        .CONT        (cont_stopped),
        .TSEL        (tsel_stopped),
        .COUNT       (count_stopped),
        .DONE        (done_stopped),
        .TP          (tp_stopped),
        .WINDOW      (window_stopped),
        .SEQ         (seq_stopped)
    );

    conv_ctrl running (
        .REFCLK      (refclk_running),
        .EN          (en_running),
        .TM          (tm_running),
        .WSEL        (wsel_running),
        .CLKOSC      (osc_running),
        .TRIM_GAIN   (gain_running),
        .TRIM_OFFSET (offset_running),
        .CONT        (cont_running),
        .TSEL        (tsel_running),
        .COUNT       (count_running),
        .DONE        (done_running),
        .TP          (tp_running),
        .WINDOW      (window_running),
        .SEQ         (seq_running)
    );

    // Clocks

    bit run_stopped = 0;
    bit run_running = 1;

    always #(REFCLK_PERIOD / 2.0) if (run_stopped) refclk_stopped = ~refclk_stopped;
    always #(OSC_PERIOD / 2.0)    if (run_stopped) osc_stopped    = ~osc_stopped;
    always #(REFCLK_PERIOD / 2.0) if (run_running) refclk_running = ~refclk_running;
    always #(OSC_PERIOD / 2.0)    if (run_running) osc_running    = ~osc_running;

    // Checks

    int checks   = 0;
    int unknowns = 0;

    task automatic check(input string name, input logic [11:0] count, input logic done,
                         input logic tp, input logic window, input logic [1:0] seq);
        int bits;
        bits = $countbits({count, done, tp, window, seq}, 1'bx, 1'bz);
        checks++;
        unknowns += bits;
        $display("CHECK %s at %0.1f ns: %0d unknown bits", name, $realtime, bits);
    endtask

    task automatic check_stopped(input string name);
        check(name, count_stopped, done_stopped, tp_stopped, window_stopped, seq_stopped);
    endtask

    task automatic check_running(input string name);
        check(name, count_running, done_running, tp_running, window_running, seq_running);
    endtask

    // inputs change 60 ns after a REFCLK rising edge, clear of both edges
    task automatic clear_of_running;
        @(posedge refclk_running);
        #60;
    endtask

    task automatic clear_of_stopped;
        @(posedge refclk_stopped);
        #60;
    endtask

    initial begin
        // EN starts unknown and falls, as at power-up
        #1;
        en_stopped = 1'b0;
        en_running = 1'b0;

        #9;
        check_stopped("power_up_clocks_stopped");
        check_running("power_up_clocks_running");
        #490;
        check_stopped("power_up_clocks_stopped");
        check_running("power_up_clocks_running");
        #1500;
        check_stopped("power_up_clocks_stopped");
        check_running("power_up_clocks_running");

        // into a test-mode window, then EN low with the clocks running
        clear_of_running;
        tm_running   = 1'b1;
        cont_running = 1'b0;
        tsel_running = 1'b0;
        wsel_running = 2'b00;
        clear_of_running;
        en_running = 1'b1;
        #8000;
        clear_of_running;
        en_running = 1'b0;
        #1;
        check_running("power_down_clocks_running");
        #999;
        check_running("power_down_clocks_running");
        #1000;
        check_running("power_down_clocks_running");

        // Continuous mode past its second count, then EN low with the clocks
        // running: once mid-window and once as a boundary's sample crosses
        clear_of_running;
        tm_running   = 1'b0;
        cont_running = 1'b1;
        clear_of_running;
        en_running = 1'b1;
        #40000;
        clear_of_running;
        en_running = 1'b0;
        #1;
        check_running("power_down_cont_clocks_running");
        #999;
        check_running("power_down_cont_clocks_running");

        clear_of_running;
        en_running = 1'b1;
        wait (window_running === 1'b1);
        #(2 * 64 * REFCLK_PERIOD + 40);
        en_running = 1'b0;
        #1;
        check_running("power_down_cont_at_boundary");
        #999;
        check_running("power_down_cont_at_boundary");

        // The temperature channel in back-to-back windows, EN low first in
        // its longer wake wait, then mid-window past its second count
        clear_of_running;
        tsel_running = 1'b1;
        clear_of_running;
        en_running = 1'b1;
        #((5 + running.TSEL_WAKE_CYCLES / 2) * REFCLK_PERIOD);
        en_running = 1'b0;
        #1;
        check_running("power_down_tsel_in_wake");
        #999;
        check_running("power_down_tsel_in_wake");

        clear_of_running;
        en_running = 1'b1;
        wait (window_running === 1'b1);
        #(2 * 64 * REFCLK_PERIOD + 32 * REFCLK_PERIOD);
        en_running = 1'b0;
        #1;
        check_running("power_down_tsel_cont_clocks_running");
        #999;
        check_running("power_down_tsel_cont_clocks_running");
        tsel_running = 1'b0;

        // again, but both clocks stop high before EN falls
        clear_of_running;
        en_running = 1'b1;
        #8000;
        wait (refclk_running && osc_running);
        run_running = 0;
        #100;
        en_running = 1'b0;
        #1;
        check_running("power_down_clocks_stopped");
        #999;
        check_running("power_down_clocks_stopped");

        // the stopped instance runs one conversion to DONE, its clocks stop low, then EN falls
        run_stopped = 1;
        clear_of_stopped;
        tm_stopped     = 1'b1;
        cont_stopped   = 1'b0;
        tsel_stopped   = 1'b0;
        wsel_stopped   = 2'b00;
        gain_stopped   = 16'd36700;
        offset_stopped = 12'd395;
        clear_of_stopped;
        en_stopped = 1'b1;
        wait (done_stopped === 1'b1);
        wait (!refclk_stopped && !osc_stopped);
        run_stopped = 0;
        #100;
        en_stopped = 1'b0;
        #1;
        check_stopped("power_down_after_done_clocks_stopped");
        #999;
        check_stopped("power_down_after_done_clocks_stopped");

        // then back-to-back windows past a count, the clocks stop low in a window, EN falls
        run_stopped = 1;
        clear_of_stopped;
        tm_stopped   = 1'b0;
        cont_stopped = 1'b1;
        clear_of_stopped;
        en_stopped = 1'b1;
        fork
            wait (seq_stopped === 2'd1);
            #(4 * 64 * REFCLK_PERIOD);
        join_any
        disable fork;
        #(32 * REFCLK_PERIOD);
        wait (!refclk_stopped && !osc_stopped);
        run_stopped = 0;
        #100;
        en_stopped = 1'b0;
        #1;
        check_stopped("power_down_cont_clocks_stopped");
        #999;
        check_stopped("power_down_cont_clocks_stopped");

        // last, a temperature conversion with the codes loaded to DONE, the clocks stop low, EN falls
        run_stopped = 1;
        clear_of_stopped;
        cont_stopped = 1'b0;
        tsel_stopped = 1'b1;
        clear_of_stopped;
        en_stopped = 1'b1;
        wait (done_stopped === 1'b1);
        wait (!refclk_stopped && !osc_stopped);
        run_stopped = 0;
        #100;
        en_stopped = 1'b0;
        #1;
        check_stopped("power_down_tsel_after_done_clocks_stopped");
        #999;
        check_stopped("power_down_tsel_after_done_clocks_stopped");

        $display("TOTAL %0d checks, %0d unknown bits", checks, unknowns);
        $finish(0);
    end

    initial begin
        #1ms;
        $fatal(1, "watchdog: reset test still running at 1 ms");
    end

endmodule
