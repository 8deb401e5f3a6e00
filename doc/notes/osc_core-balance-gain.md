# osc_core: balanced state nearly stable

## What failed

The first sizing of the pair (nfet_01v8_lvt W=20 L=0.5) with a wide clamp (W=40 L=0.5) had a loop gain at balance, gm of a pair device over the conductance of its load, of 1.09 at tt, 1.00 at ss_cold and 1.03 at ff_hot with 60 uA tails (benches/blocks/osc_sizing.sp, ideal tails, schematic devices). Below 1 the balanced state is stable, so a core that starts with 0 V across C1 can sit there, and a running one can stop when its input is taken away and brought back.

## Cause

Both the pair device and the clamp run near weak inversion, where gm/I is close to the same value for both. At balance each clamp carries most of its tail current, so its gm nearly equals the pair's.

## Fix

The pair is now W=30 L=0.3 and deeper in weak inversion, and the clamp W=32 L=1, which runs at a lower gm/I. With 41 kohm loads the loop gain at balance is 1.5 to 1.6 at 60 uA and 2.5 to 2.9 at 15 uA over the three corners (same bench). The cost is a swing that grows with current (0.50 to 0.60 V from 15 to 60 uA at tt), which compresses the transfer curve a little. The restart bench starts the core from 0 V across C1 with EN high and the force pin rising, at 0.7, 1.0 and 1.3 V, and the project row restart_settle holds it to 500 ns.
