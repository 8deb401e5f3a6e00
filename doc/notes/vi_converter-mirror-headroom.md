# vi_converter: mirror headroom and supply sensitivity

## What failed
The first cut used a plain pfet_01v8_lvt mirror, W=40 L=2 for both devices. In the schematic, at ss_cold (benches/blocks/vi_converter.sp), the mirror needed VSG = 0.86 V at 34 uA, which left the input device only 161 mV of Vds at 1.3 V input. The supply sensitivity was 2.5% at tt and 3.1% at ss_cold against a 1.5% target.

## Cause
The lvt PMOS threshold rises steeply with length in this kit (reverse short-channel effect). In a sweep of a single device at 50 uA and ss, -20 C, W=160 needs 0.62 V at L=0.5 but 0.84 V at L=4. A short device has the low VSG the input headroom needs, but its output current moves 8% (L=1) to 27% (L=0.5) over the 0.36 V supply range, because the output device sees the whole supply step while the diode side does not.

## Fix
Each mirror side is now a self-cascode: a long main device (MP1, MP2, W=140 L=1.5) under a wide short one (MC1, MC2, W=160 L=0.35), with all four gates on the mirror gate. The diode connection is taken at the drain of MC1, so the input headroom still costs only one VSG. MC1 has the lower VSG, so MP1 keeps about 210 mV of VSD at ss_cold and 1.3 V input with no bias network, and MC2 holds the MP2 drain at the MP1 drain whatever VDDA does.

In the schematic (deck above), the input Vds at 1.3 V is now 260 mV at ss_cold, and the supply sensitivity is 0.98% at tt, 1.10% at ss_cold and 0.93% at ff_hot.

A first sizing with MP at W=160 L=1.75 gave a PMOS gate capacitance (sum of cgg) of 2.48 pF at ff_hot, over the 2 pF limit. We cut it to W=140 L=1.5, which gives 1.92 pF at ff_hot and a mirror mismatch near 1.1% sigma.
