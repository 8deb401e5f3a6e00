# input_mux bench: VPTAT's pull on VG in one analysis

The block bench prints ptat_off_shift_mv, the change of VG when VPTAT moves across its range while its gate is off and VIN is selected at either end of its own range. It shows that an idle ptat does not pull VG through the VPTAT gate.

## What failed

The first version ran two operating points and kept VG of the first as a vector. That vector belonged to the first point's plot, so the `let` after the second point found nothing to subtract and ngspice voided the run ("RHS invalid"). The second version carried VG over in a control variable (`set near = "$&vg_near"`), which holds the value as text with six significant digits. That is 1 uV at 1 V, more than the shift itself, and the figure of 5e-5 mV that it gave at tt was within the rounding.

## Fix

The bench now sweeps VPTAT's source over the two points in one `dc` analysis and takes the difference of VG inside that plot. On the extracted input_mux it gives 4.6e-9, 2.9e-10 and 1.1e-7 mV at tt, ss_cold and ff_hot.

A value from `meas` carries seven significant digits, as a one-line deck shows (a node at 0.8000001234 V is measured as 0.8000001). The path differences come from `meas`, so they are resolved in steps of 0.1 uV (0.0001 mV), far below their limit of 0.5 mV.
