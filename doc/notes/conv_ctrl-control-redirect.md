# conv_ctrl: stray file from the bench's control block

## What failed

The bench left a file called `half)` in its run folder, and the count came out wrong.

## Cause

In an ngspice `.control` block, `>` redirects output to a file even inside a `let` expression. The line `let count = count + weight * (level > half)` wrote to `half)` instead of comparing.

## Fix

The comparison is written with the word operator `gt` (`level gt half`). The same applies to `<`, for which `lt` is used.
