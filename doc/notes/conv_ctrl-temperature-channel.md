# conv_ctrl: the temperature channel

TSEL is a static pin that makes the analog mux convert VPTAT in place of VIN or VFORCE. In conv_ctrl it is one more bit of the mode word, beside TM, CONT and WSEL. It passes the same two flip-flops, is latched with the mode when the wake wait ends, and a change while EN is high restarts the conversion as a change of TM does. A count of the temperature channel is always raw, so the host's arithmetic sees the same count whatever trim codes are loaded.

## Port

TSEL is placed right after CONT in the module, so the converter's d_cosim input vector carries `tsel_d` after `cont_d`, last of all. The converter subcircuit takes TSEL after SEQ0, and a bench that does not use the channel ties it to VSS.

| Port | Direction | Function |
|---|---|---|
| TSEL | in, static | converts VPTAT, COUNT is the raw count, the wake wait is TSEL_WAKE_CYCLES longer |

## Modes

| TSEL | TM | CONT | Result |
|---|---|---|---|
| 0 | 0 | 0 or 1 | VIN, trimmed when TRIM_GAIN is not 0, single or back to back |
| 0 | 1 | ignored | VFORCE, raw, single, TP runs |
| 1 | 0 | 0 or 1 | VPTAT, raw, single or back to back |
| 1 | 1 | ignored | VPTAT (the mux gives TSEL priority), raw, single, TP runs |

CONT is not masked by TSEL, so a host can read the temperature as back-to-back counts whose running sum holds as it does for VIN. TM still masks CONT when both TM and TSEL are high, because the tester's conversions must not depend on CONT.

## Wake wait

The window normally opens three REFCLK cycles after the reset synchronisers release, or once the oscillator is ready if that is later. With TSEL high the wait is TSEL_WAKE_CYCLES longer (20 cycles, 5 us, from ptat's worst settle of 4.5 us in ptat_startup), so that VPTAT has settled before the window opens. The same longer wait follows a restart with TSEL high. A change of TSEL inside the wait starts the wait again, because VG has only then been switched to VPTAT and must settle through ptat's buffer.

In the logic bench, with a 40 MHz oscillator that is ready before the wait ends, the window opens 1190 ns after EN with TSEL low and 6190 ns with TSEL high. After a change of WSEL it reopens 2190 ns later with TSEL low and 7190 ns with TSEL high, and a rise of TSEL inside a window gives the 7190 ns too. Over 50 phases of EN against REFCLK, 5 ns apart, the window opened between 6.0 and 6.25 us after EN with TSEL high (an Icarus sweep outside the bench, run of 2026-12-26).

## Changes of TSEL

| When | What happens |
|---|---|
| EN low | nothing happens and the outputs stay cleared, and the next wake takes TSEL as it is |
| in the wake wait | the wait starts again |
| in a window, or after DONE | DONE falls and WINDOW closes within three REFCLK cycles, then the conversion restarts on the other channel |
