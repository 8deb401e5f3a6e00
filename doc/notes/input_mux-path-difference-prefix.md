# input_mux bench: path difference refused as a wrong prefix

## What failed

In the CI run at a5dc568, `signoff run signoff/frontend.toml` ended in SIGNOFF FAIL on the row mux_path_difference. The bench printed path_difference_mv = 0.0015 at ff_hot against a limit of 0.5 mV, and signoff took a figure that far below its limit for one printed in the wrong unit.

## Cause

The two transmission gates carry no DC current, so the settled VG differs between the VIN and VFORCE paths only by leakage times the source resistance, 0.1 to 2.7 uV at the three corners and the eight crossings (extracted input_mux). The figure is right, and it is in mV as its name says.

## Fix

The input_mux bench in signoff/frontend.toml lists path_difference_mv in `as_printed`, as the power bench already does for its power-down current. The configuration ended in SIGNOFF PASS in the CI run at a53f9ff with the same figures.
