# osc_core: convex transfer once the drains carried their extracted load

## What failed

The first extraction of the drawn core added about 30 fF of wiring and junction on each drain, and the clamp p-well to deep n-well junction adds 26 fF more (layout/well_junction.py). With the 41 kohm loads of the schematic, the transfer bench at ff_hot on the extracted core gave an INL of 5.58% against the 3% limit, with f_ratio 3.35 and f_high 44.1 MHz (`signoff sim signoff/converter.toml transfer --corner ff_hot`, V-I input device already at W=40).

## Cause

When a side turns off, its clamp stops conducting about 0.3 V below T, and the last part of the rise goes through the load resistor alone. At 40 MHz a half period is about 12 ns, while R times the drain capacitance had grown to 5 to 6 ns, so the drain did not reach T before the next switch. The swing then shrinks as frequency rises, which bends the transfer upwards. The V-I converter's own curvature (its VGS moves with log current) has the same sign, so the two added up. Adding 15 fF per drain to the schematic alone took the INL at ff_hot from 2.2% to 3.0%, and 35 fF to 4.2%.

## Fix

The loads are now 56 um of res_high_po_0p69 (about 28 kohm as one instance, 30.6 kohm as the eight segments drawn) in place of 88 um, which halves the drain time constant. That makes the swing follow current a little more at low input and costs some f_ratio, so the V-I input device went from W=80 to W=40 (VGS about 25 mV higher, so the current at 0.7 V input is a smaller share of the current at 1.3 V). C1 went from two 23 x 11.5 um halves to 23 x 11 um to win back the frequency at ss_cold. On the extracted core the transfer bench now gives f_ratio 2.75, INL 2.32% and 38.6 MHz at ff_hot, f_high 17.6 MHz at ss_cold and INL 1.14% at tt (same command at each corner). The lower load resistance slows the escape from the balanced state: restart_settle at ss_cold is 359 ns on the extracted core.
