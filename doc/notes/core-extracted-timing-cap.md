# core: extraction adds 50 fF across the timing capacitor

## What was seen

Magic's extraction of osc_core puts one coupling capacitor of about 50 fF between S1 and S2, in parallel with the two MIM halves. Its size is the metal4 over metal3 overlap value of the tech file (84 aF/um2) applied to both top plates, plus fringe. The MIM device model already holds the plate capacitance, so this element is most likely counted twice.

## What we did

Nothing is removed from the extraction: the signed-off core simulates with it, so every frequency on the extracted core is about 4.5% lower than the layout would give if the element is spurious. That is the conservative side for f_high at ss_cold, the row with the least margin after the load change (17.6 MHz against 16.8 MHz aimed for, 16 MHz limit), and it moves no ratio or linearity figure.
