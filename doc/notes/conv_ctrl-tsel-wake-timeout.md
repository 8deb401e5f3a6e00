# conv_ctrl: a long temperature wake wait ran into the ready timeout

## What failed

The temperature channel lengthens the wake wait by TSEL_WAKE_CYCLES while TSEL is high. In the first form the ready timeout still fired at `timer == READY_TIMEOUT - 1`, as before. The logic bench passed with the wait at 16 cycles, but with the constant set to 40 in a scratch copy every temperature case failed: the timeout came at cycle 31, before the 43-cycle wait had ended, so each conversion finished with COUNT 0 and no window. With the ready flag up, the wait's own branch could not win before cycle 42.

## Cause

The timeout and the end of the wait share one timer, and the timeout was taken on the cycle count alone. That was harmless while the wait (3 cycles) was shorter than the timeout (32), but the temperature wait will be set later from the ptat's settle time and may well pass 32 cycles.

## Fix

The timeout is taken only while the ready flag is low (`timer >= READY_TIMEOUT - 1 && !ready`). The flag never falls once it is up until EN clears it, so a single conversion with TSEL low behaves exactly as before, and a long wait with the oscillator ready simply runs on until it ends. The constant must fit the 9-bit timer with WAKE_CYCLES, and an elaboration check (`wake_too_long`) stops Icarus, Verilator and Yosys when it does not.

`test_bench_follows_a_longer_wake_wait` in tests/test_logic.py runs the whole logic bench with the constant at 40 cycles or more, and it must come out clean.
