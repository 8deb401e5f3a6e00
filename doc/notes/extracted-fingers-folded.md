# Extracted netlists: fingers folded into one instance each

## What failed

Magic keeps every finger of a multi-finger device, and every dummy, as its own transistor. The drawn vi_converter extracts as 208 transistors (146 fingers and 62 dummies) where its schematic has 12, and the core as 84 where its schematic has 46. Every transient bench simulates these netlists, and the conversion bench was already over its budget of 4 minutes a corner.

## Fix

layout/well_junction.py, which already added the clamp wells' junction to the core, now also folds the extraction. The fingers that share model, L, W, gate, body and the pair of diffusion nets become one instance with the summed W, nf set to their number and each junction area and perimeter given to the net it sits on. Transistors whose drain, gate and source share a net, and resistor segments whose two ends do, are dropped, as LVS drops them. Magic's capacitors stay as they are. Folding uses nf and never m, because copies made with m share one mismatch draw. One folded instance draws its mismatch at its whole area, as the fingers do on average, and the 30-sample midscale run gave a sigma/mean of 1.07% against 1.12% before. The folded netlists are the `extracted` netlists of signoff/converter.toml and of the block benches. signoff/frontend.toml and signoff/core.toml judge Magic's netlists as extracted.

## Check

Folding the core alone left the transfer bench's figures unchanged to four digits at tt (25.246 against 25.245 MHz at 1.3 V, INL 1.1432 against 1.1427%) and cut its CPU time from 118 s to 83 s. The kit's model of a folded pfet_01v8_lvt of W=140 nf=28 carries 0.7% less current than 28 separate 5 um fingers at the same bias (ngspice at tt), which is the schematic's own form of the device.

Each transient bench alone at tt (`signoff sim signoff/converter.toml BENCH --corner tt`, CPU seconds, 2026-12-25, the same machine for both columns):

| Bench | Core extracted, input leaves from schematics | Every leaf extracted and folded |
|---|---|---|
| conversion | 286 | 206 |
| transfer | 118 | 91 |
| trim | 90 | 66 |
| testmode | 59 | 46 |
| supply | 42 | 35 |
| restart | 40 | 31 |
| power | 21 | 18 |
| startup | 13 | 12 |
| midscale, 30 samples | 457 | 345 |
