# benches: wrdata file names in a loop

## What failed

The first transfer bench wrote its tables with `wrdata transfer_$level.txt`. ngspice read `$level.txt` as one variable name, stopped with "no such variable" in every pass of the loop, and the run gave no figure.

## Fix

The tables in loops are named without an extension (`transfer_$level`), and the post scripts read them by those names.
