# Shaper: mirror load starved the input pair

The first cut loaded the NMOS input pair with a standard-threshold PMOS mirror (pfet_01v8, W=1 L=0.5). At tt with 60 uA on NB, the mirror diode needed 1.28 V of gate drive for its 15 uA, which left MIRROR at 0.52 V and TAIL at 0.48 V. M1 ran in triode, the 0.45 V drain swing no longer steered the tail, and both sides conducted in what should have been a static state (25 to 27 uA instead of 15 uA, operating point at tt on benches/blocks/shaper.sp).

The sky130 pfet_01v8 needs about 1.2 V of |VGS| for 15 uA at W/L of a few, and even a wide short device needs 0.86 V. The mirror (M3, M4) and the second-stage PMOS (M7) are now pfet_01v8_lvt, W=2 and W=4 at L=0.5, which puts MIRROR near VDDA - 0.6 V and keeps M1 and M2 saturated down to 1.62 V. Because M7 is lvt, a pfet_01v8 switch (M22) sits in series with it so that no lvt device is left alone between the rails in power-down.
