// Trim bench: conv_ctrl runs the conversions that arrive on standard input

`timescale 1ns / 1fs

module trim_tb;

    localparam real REFCLK_HALF_NS = 125.0;
    localparam real EN_DELAY_NS    = 10.0;
    localparam real OFF_NS         = 1000.0;
    localparam int  DONE_LIMIT     = 400;
    localparam int  STDIN          = 32'h8000_0000;
    localparam int  STDOUT         = 32'h8000_0001;

    logic        REFCLK = 1'b0;
    logic        EN;
    logic        TM = 1'b0;
    logic [1:0]  WSEL = 2'b00;
    logic        CLKOSC = 1'b0;
    logic [15:0] TRIM_GAIN = '0;
    logic [11:0] TRIM_OFFSET = '0;
    logic [11:0] COUNT;
    logic        DONE;
    logic        TP;
    logic        WINDOW;
    logic        CONT = 1'b0;
    logic        TSEL = 1'b0;
    logic [1:0]  SEQ;

    conv_ctrl dut (
        .REFCLK, .EN, .TM, .WSEL, .CLKOSC, .TRIM_GAIN, .TRIM_OFFSET, .CONT, .TSEL,
        .COUNT, .DONE, .TP, .WINDOW, .SEQ
    );

    always #(REFCLK_HALF_NS) REFCLK = ~REFCLK;

    // Oscillator

    // Each edge is placed at its own time from the start, so the 1 fs rounding of one
    // delay never accumulates over a window of some thousands of periods.
    real    period_ns = 100.0;
    real    start_ns = 0.0;
    logic   running = 1'b0;
    longint edge_index;
    real    wait_ns;

    initial forever begin
        wait (running);
        edge_index = 0;
        while (running) begin
            wait_ns = start_ns + edge_index * period_ns / 2.0 - $realtime;
            if (wait_ns > 0.0)
                #(wait_ns);
            if (running)
                CLKOSC = ~CLKOSC;
            edge_index++;
        end
        CLKOSC = 1'b0;
    end

    // Requests

    // A request is "ID PERIOD_NS WSEL TM TSEL TRIM_GAIN TRIM_OFFSET PHASE" and gets the answer
    // "RESULT ID DONE COUNT" at once, so that later requests can use earlier counts. EN
    // rises a fixed time after a REFCLK edge and the first oscillator edge (1 + PHASE/8)
    // periods later, so the eight phases walk the oscillator once across REFCLK.

    string  line;
    int     fields;
    int     id;
    real    period;
    int     wsel;
    int     test_mode;
    int     channel;
    int     gain;
    int     offset;
    int     phase;
    int     conversions = 0;
    int     cycles;

    initial begin
        // EN starts unknown and falls, as at power-up, which clears both clock domains
        #1;
        EN = 1'b0;

        while ($fgets(line, STDIN)) begin
            fields = $sscanf(line, "%d %f %d %d %d %d %d %d", id, period, wsel, test_mode, channel, gain, offset,
                             phase);
            // the oscillator must see the power-down gap to stop
            if (fields != 8 || period <= 0.0 || period >= OFF_NS || phase < 0 || phase > 7) begin
                $display("BAD REQUEST %s", line);
                $fflush(STDOUT);
                $finish(0);
            end

            EN      = 1'b0;
            running = 1'b0;
            #(OFF_NS);

            TM          = test_mode[0];
            TSEL        = channel[0];
            WSEL        = wsel[1:0];
            TRIM_GAIN   = gain[15:0];
            TRIM_OFFSET = offset[11:0];
            period_ns   = period;

            @(posedge REFCLK);
            #(EN_DELAY_NS);
            EN       = 1'b1;
            start_ns = $realtime + period * (1.0 + phase / 8.0);
            running  = 1'b1;

            cycles = 0;
            while (!DONE && cycles < DONE_LIMIT) begin
                @(posedge REFCLK);
                cycles++;
            end

            $display("RESULT %0d %0d %0d", id, DONE, COUNT);
            $fflush(STDOUT);
            conversions++;
        end

        // end of input
        $display("TOTAL %0d conversions", conversions);
        $fflush(STDOUT);
        $finish(0);
    end

endmodule
