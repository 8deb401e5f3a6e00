# Shaper: power-down leakage at ff_hot

With every switch at L=0.15, the power-down current at ff_hot was 0.17 uA (transient, EN low, benches/blocks/shaper.sp, schematic), above the 0.1 uA target. Per-device currents showed two leakers: the series switch M22 (pfet_01v8 W=2) at 95 nA and the output pull-up M12 (pfet_01v8 W=1.5) at 75 nA. Both are off with the full supply across them, since RAIL_OUT and CLKOSC are held low.

At ff_hot the kit's pfet_01v8 leaks about 57 nA/um at L=0.15, 1.4 nA/um at L=0.18 and 2 pA/um at L=0.25, while the nfet_01v8 stays below 0.05 nA/um. We lengthened M22 to L=0.25 and M12 to L=0.18. The power-down current is now 1.8 nA at ff_hot with no visible change in delay or duty cycle. The same trap applies to any other block that holds a node low behind a minimum-length pfet_01v8.
