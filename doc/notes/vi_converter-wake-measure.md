# vi_converter: false slow wake in the testbench

## What failed
The first wake measurement reported 600 ns, the whole window after EN rose. The NB current appeared to creep for microseconds (45 uA down to 35 uA at ss_cold) while every node voltage had settled to within a microvolt.

## Cause
This was an integration artifact. With the default trapezoidal method and long steps, the current in the 0 V probe source in series with NB kept a slowly decaying error, and the KCL sum at NB did not close. A run with a 0.05 ns step gave the correct DC current.

## Fix
The deck sets `.option method=gear` and caps the transient step at 0.5 ns. The wake time is now taken against the DC operating point at the same input, and the deck also prints the error at the end of the transient as a check (below 0.001% at every corner). The wake time is 50.6 to 54.4 ns at the three corners (schematic, benches/blocks/vi_converter.sp).
