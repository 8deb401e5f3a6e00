# vi_converter: linearity against the current ratio (open)

## What fails
The nonlinearity over seven inputs from 0.7 to 1.3 V is 1.02% of span at tt and 1.10% at ss_cold, against a 1% target. It is 0.94% at ff_hot. (Schematic, benches/blocks/vi_converter.sp.)

## Cause
The transfer is convex because the input VGS grows with current. The relative slope error is roughly UT/Vs, where Vs is the voltage across the degeneration resistor, so most of the error sits at 0.7 V input where Vs is smallest. A lower input VGS would raise Vs and improve linearity, but it also lowers I(1.3 V)/I(0.7 V), which is only 3.02 at ff_hot. VGS is highest at ss_cold, so that corner sets the linearity, while ff_hot has the lowest VGS and sets the ratio.

We swept the input device from W=20 to 160 and L=0.5 to 4. Every size fell on the same curve: a ratio of 3.0 at ff_hot came with about 1.06% to 1.10% at ss_cold. Longer L helps the supply sensitivity without moving this curve, so MN1 is W=80 L=4.

A compressive output stage would improve the linearity, but it would lower the ratio by the same amount. We do not think this can be fixed by sizing alone. Options are a body-tied input device in an isolated well, or a deliberate convex allowance in the oscillator budget. The oscillator delay compresses the frequency at the top of the range, so it partly cancels this curvature at system level.
