# Continuous mode: the host's read time

## What failed

A host model in the logic bench polled every 15.1 us, inside the 16 us window, and read SEQ, the upper and lower halves of COUNT and SEQ again, 0.8 us apart. It lost one count in 20: a new COUNT was written while it was still reading the one before, so its retry read the next count instead (logic bench case cont_host_read_overruns_window, RTL in Icarus).

## Cause

COUNT holds for a whole window from its write, so a read that starts inside one window and ends in the next can straddle a write. Polling once a window is enough only when the poll period plus the read time fits in a window.

## Fix

No change to the logic: every miss still shows as a step of SEQ by more than one, which the bench requires of that host. The datasheet states the rule with the read time. cont_host_polls_each_window polls every 13.5 us with the same 2.4 us read and gets all 20 counts.
