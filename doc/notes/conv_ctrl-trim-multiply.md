# conv_ctrl: the trim's multiply

## What failed

The first trim formed TRIM_GAIN x N64 in one REFCLK cycle. It passed the logic bench and the flow ran clean, but conv_ctrl grew from 299 to 1374 cells and its die from 90.7 to 181.3 um a side (`signoff sim signoff/converter.toml flow`, 2026-12-25). That is a 16 x 14 bit multiplier that works once per conversion, in a block with 250 ns to spare per cycle.

## Cause

A one-cycle product spends area to save time that the conversion does not need. The plan allows DONE up to 5 us later than the raw count.

## Fix

The product is formed by shift and add, one multiplier bit per REFCLK cycle. A 16-bit accumulator and the 14-bit multiplier shift right together and end as the 30-bit product, so 14 cycles make DONE 3.5 us later than an untrimmed one (logic bench: 1.00 us and 4.50 us after the window). An untrimmed count skips the steps. The flow then gave 792 cells on a 145.8 um die with no violation and the same slack (12.42 and 0.255 ns at the slow corner, 14.76 and 0.136 ns at the fast one). tests/test_trim.py compares the RTL's COUNT with tools/trim.py's arithmetic over 67 whole conversions.
