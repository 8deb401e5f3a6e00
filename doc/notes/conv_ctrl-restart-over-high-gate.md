# conv_ctrl: a restart could reopen over a gate still high

## What failed

With the oscillator slowed or stalled, a change of TM or WSEL inside a window could end in a count that held periods of the window before the change: the new window opened while the oscillator-side gate was still high, so the counter never restarted (review finding R8, "never a sum"). The fix was committed just before the Icarus logic bench, and no failing log is kept; what is written here comes from reading the change, not from a kept run.

## Cause

The restart waited only on `ack`, the gate returned to REFCLK. The gate's first synchroniser stage may already hold the window while the gate itself is still low, so `ack` could read low at once and the next window open over a gate that then stayed high. The wait's time-out also went back to WAKE, which on a stalled oscillator opened a window over a gate still high. `mode_used` kept its old value through a mode change, so the window after a restart could keep the old length.

## Fix

The restart waits on the gate or its first stage (`gate_held`), skips the two REFCLK samples that may predate the window's fall, and on its time-out ends the conversion with COUNT 0 and DONE instead of reopening. A mode change takes the new mode at once. The logic bench's cases `wsel_change_stalled_clock` and `wsel_change_at_open_slowed_clock` cover it.
