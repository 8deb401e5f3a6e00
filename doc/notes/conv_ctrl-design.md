# conv_ctrl: conversion control

The conversion control turns the oscillator clock CLKOSC into a 12-bit count. A window of a fixed number of REFCLK cycles (4 MHz) is opened, the window gates a counter that runs on CLKOSC, and the count is handed back to the REFCLK domain once the gate has closed. The RTL is rtl/conv_ctrl.sv. In simulation it runs inside ngspice through d_cosim, behind the analog chain in spice/converter.spice.

## Ports

| Port | Direction | Function |
|---|---|---|
| REFCLK | in | 4 MHz reference, 50% duty |
| EN | in | enable, low is an asynchronous reset of everything |
| TM | in | test mode, enables TP |
| WSEL[1:0] | in | window length (00: 64, 01: 128, 1x: 256 REFCLK cycles) |
| CLKOSC | in | oscillator clock |
| TRIM_GAIN[15:0], TRIM_OFFSET[11:0] | in, static | trim codes, 0 gain leaves COUNT raw |
| CONT | in, static | back-to-back windows (doc/notes/continuous-mode-host-polling.md) |
| TSEL | in, static | temperature channel, raw count and a longer wake (doc/notes/conv_ctrl-temperature-channel.md) |
| COUNT[11:0] | out | result, 0 while EN is low |
| DONE | out | result valid, low while EN is low |
| TP | out | CLKOSC divided by 16 when TM is high, low otherwise |
| WINDOW | out | the window in the REFCLK domain, for benches only |
| SEQ[1:0] | out | COUNTs written since EN rose, modulo 4 |

## Normal conversion

When EN rises, the reset release is synchronised in each clock domain by two flip-flops. The oscillator side counts 8 CLKOSC cycles and raises a ready flag, which comes back to the REFCLK domain through two flip-flops. The window opens when the REFCLK side has been out of reset for three cycles and the ready flag has arrived, whichever is later. In the development bench this is 1.15 us after EN.

The window crosses into the CLKOSC domain through two flip-flops and becomes the gate. The CLKOSC edge that sees the gate rise restarts the counter at 1, and every later edge with the gate high adds one, so the count equals the number of CLKOSC periods under the gate. The counter stops at 4095. Because the gate is delayed by two CLKOSC cycles at both ends, its length equals the window to within one CLKOSC period (for example 480 at 30 MHz with a 16 us window).

After the window closes, the gate returns through two REFCLK flip-flops as the acknowledgement. When the acknowledgement reads low, the counter has stopped, its value is copied into COUNT and DONE rises. DONE follows the end of the window by 0.75 us (17.9 us after EN for a 16 us window).

## Timeouts and restarts

A host must never wait for ever, so DONE also rises with COUNT at 0 in these cases:

- the ready flag has not arrived 32 REFCLK cycles after the start of the wake wait,
- the acknowledgement is still high 16 REFCLK cycles after the window closed,
- the acknowledgement was never seen high during the window (the gate did not reach the counter, so the counter holds an old value).

TM and WSEL pass through two REFCLK flip-flops. During the wake wait the window length is simply taken from the synchronised WSEL when the window opens. In every later state a change of TM or WSEL drops DONE and the window on the next REFCLK edge, waits for the acknowledgement to read low (at most 16 cycles), and starts again from the wake wait. In the bench DONE falls 0.65 us after TM changes, and after a WSEL change the window reopens 2.15 us later.

## Clock domain crossings

Static timing needs these paths declared asynchronous (REFCLK and CLKOSC as asynchronous clock groups). Every one is either a two-flip-flop synchroniser or a value that is stable when it is sampled.

| From | To | Kind |
|---|---|---|
| EN | ref_reset_sync, osc_reset_sync, mode_meta | asynchronous reset, released through two flip-flops |
| TM, WSEL, CONT, TSEL | mode_meta | two-flip-flop synchroniser |
| osc_ready | ready_return[0] | two-flip-flop synchroniser |
| WINDOW | gate_sync[0] | two-flip-flop synchroniser |
| gate_sync[1] | ack_return[0] | two-flip-flop synchroniser |
| osc_count | COUNT | stable, copied only after the acknowledgement reads low |
| mode_sync[2] (TM) | TP | static test mode, ANDed with the divider |

## Simulation hookup

rtl/Makefile.inc compiles the module with Icarus into build/rtl/conv_ctrl.vvp, and the d_cosim model in spice/converter.spice loads it with `simulation="ivlng"`. The ivlng shim maps the ports in declaration order, vectors most significant bit first, so no wrapper is needed. CLKOSC first drives a real sky130_fd_sc_hd__clkbuf_1 on VDDD. All inputs are bridged at half of vdd_digital, the d_cosim outputs are delayed by 400 ps, and the output bridges switch between 0 and vdd_digital in 200 ps. The EN bridge sees a 1 ns power-on reset first (see conv_ctrl-cosim-reset.md).

The probe nodes are `xdut.window` (bridged WINDOW) and `xdut.clkosc` (the oscillator output before the buffer).
