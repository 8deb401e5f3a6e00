# converter: a logic image with other pins than the deck

## What failed

When conv_ctrl gained CONT and SEQ[1:0], spice/converter.spice gained the pins at once, while build/rtl/conv_ctrl.vvp was still the image of the old RTL. A `make convert` deck run on that image, outside CI, got only a warning from ngspice ("mismatched XSPICE/co-simulator" ports, 35 inputs against 34 and 17 outputs against 15), and then simulated for minutes with the logic's pins shifted by one.

## Cause

d_cosim connects the vectors by position and does not stop on a count that differs from the Icarus image's ports. signoff builds nothing, so a bench run with `signoff sim` also takes whatever image is in build/rtl.

## Fix

tools/convert.py refuses to start when build/rtl/conv_ctrl.vvp is missing or older than rtl/conv_ctrl.sv, and fails a run whose ngspice log carries that warning (tests/test_convert.py covers both). CI runs `make all`, which compiles the image, before any sign-off run. While working, `make rtl` must follow every change of the RTL's ports before a converter bench is run.
