# Trim bench: the temperature channel's run was still settling in its window

## What failed

The first trim bench with the temperature channel failed at tt with "period moves from 67.70 to 65.73 ns inside the window: not settled" (signoff sim of 2026-12-26). The channel's run used the same window as the others, 0.4 to 1.2 us.

## Cause

The run starts with EN high and VIN at 0 V, and TSEL rises at 20 ns. VG then sits at 0 V and shares its charge with VPTAT, which drops to about 0.1 V. ptat's buffer slews it back up, and it came within 1 mV and stayed only about 0.8 us after TSEL rose. The other runs start their oscillator from the wake, which settles within 0.3 us.

## Fix

The channel's run lasts 2.0 us and measures from 1.2 us (CHANNEL_SETTLED_S and CHANNEL_STOP_S in benches/trim/run.py). The bench then passed at tt, ss_cold and ff_hot. In a conversion the 20-cycle TSEL wake wait covers this, and ptat_startup measures it from EN.
