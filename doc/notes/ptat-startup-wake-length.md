# ptat_startup: an unsettled wake read the same as the limit

## What failed

ptat_startup reports a wake that never settles as the wake's own length, a lower bound. Its wakes lasted 6 us, and once conv_ctrl's TSEL wait was set to 20 REFCLK cycles the vptat_settle limit became 6000 ns, the window's earliest opening. A wake that never settled would then have read 6000 ns and met the row. The planted fault read 5999.5 and 6000 ns at tt and ss_cold with 6 us wakes.

## Cause

The limit moved up to the deck's wake length when the wait was chosen, and the post-processing's lower bound is only a failure while it lies above the limit.

## Fix

Each wake lasts 8 us. With the fault applied, vptat_settle reads 8000 ns at tt and ss_cold and fails, and CI catches it. The deck's step went from 1 to 5 ns at the same time, which moved the settle time by 2 ns at tt and cut the run's CPU to a quarter.
