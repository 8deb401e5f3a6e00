# vi_converter: length of the R1 segments

## What failed

Drawn in segments, R1 no longer has the value of the single 110 um instance in the schematic. Each res_high_po_2p85 instance carries its own head resistance, so eight segments of 110/8 um sum to 13.59 kohm against 12.62 kohm for one instance (+7.7%). The plan's correction to 8 × 12.75 um still comes out 0.5% high, at 12.69 kohm.

## Cause

The kit's model puts rcon (130 ohm) in series with each segment, and its voltage coefficient is scaled by 1/l. A short segment therefore has a slightly larger head than the plain count of eight heads predicts, which accounts for the remaining 60 ohm.

## Fix

The segments are 12.68 um long in both the schematic (R1a to R1h) and layout/vi_converter.tcl. The string of eight gives 12.625 kohm at 0.2 V and 12.621 kohm at 0.6 V against 12.624 and 12.625 kohm for one 110 um instance. These values come from ngspice at tt with the kit's models, on a small test deck in build/helper_vi/r1 that places the string and the single instance side by side. On the extraction, the block bench at tt gives i_high_ua 46.34 against 46.33 on the schematic.
