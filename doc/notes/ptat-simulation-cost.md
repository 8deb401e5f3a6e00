# ptat makes every whole-circuit run about a third slower

ptat sits in the vco and runs whenever EN is high, so every bench that simulates the whole circuit carries its 29 transistors, 9 PNPs and 37 resistor segments, beside about 100 transistors in the rest of the vco. The midscale deck at tt took 17.2 s of CPU, against 12.9 s with ptat replaced by a 0.95 V source, the two runs side by side (2026-12-26, outside CI). The number of time points was the same. The matrix load time rose by a third, and the factor time with it.

With an earlier draft of ptat, of the same size, the run took 16.0 s with ptat held off (its EN tied low) against 16.6 s with it on and 11.8 s with the source, so the cost is the devices' evaluation and not ptat's own dynamics, and ideal resistors in place of the res_high_po segments saved 1.1 s of the 4.8 s. With the final ptat, one PNP instance with mult=8 in place of eight instances saved 0.2 s (17.3 against 17.5 s, two runs side by side).

In CI this took the whole of `.ci/run` from 57.3 to 80.6 core-minutes, with the channel's own benches adding only about 2 s a run. The pending rows conversion_bench_time, continuous_bench_time, trim_bench_time and ci_cpu_time carry the figures. A ptat with fewer transistors is the lever. Replacing it by a source in the benches that read VIN is not, because the power-down and active-current rows must see it.
