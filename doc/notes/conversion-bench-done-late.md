# conversion bench: DONE not yet high when COUNT was read

## What failed

The first CI run on the extracted core failed the conversion bench at ss_cold for the 0.7 V conversion: "DONE is low when COUNT is read". The bench held EN high for 19.5 us and read COUNT 50 ns before EN fell.

## Cause

With the 56 um loads, the narrower V-I input device and the extracted core, the oscillator runs at 5.3 MHz at 0.7 V and ss_cold, where the schematic ran at 5.9 MHz. The ready flag waits 8 oscillator cycles, so the window opened 2.5 us after EN, and the acknowledgement after the window needs two oscillator cycles and two REFCLK cycles. DONE would have risen about 19.6 us after EN, just after the bench had read COUNT. The logic did what it should: a host waits for DONE.

## Fix

The bench now holds EN high for 21.5 us in each of its three conversions, which leaves about 2 us after the slowest DONE. No limit or logic changed.
