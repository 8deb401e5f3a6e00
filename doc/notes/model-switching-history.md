# model: switching delay taken with the drains at rest

## What failed

The model agreed with the transistors at 1.0 V but read low at the top of the range: 24.44 against 25.25 MHz at 1.3 V at tt (3.2% low) and 35.04 against 38.61 MHz at ff_hot (9.2% low), with an INL over the seven points well below the transistors' at every corner.

## Cause

We compared each model term with a 1.6 us transient of the whole vco at 1.3 V, built as the block decks are (same header and netlist, extracted core, input_mux and vi_converter from their schematics). The period splits exactly into two ramps between plus and minus the fold level and two stretches past it, so each term can be read off the waveform.

| Term at 1.3 V | tt, model | tt, vco | ff_hot, model | ff_hot, vco |
|---|---|---|---|---|
| ramp slope I/C on S1 - S2 (V/us) | 42.2 | 41.6 | 56.4 | 55.2 |
| tail current (uA) | 47.1 | 46.8 | 55.9 | 55.6 |
| time past the fold, each switching (ns) | 4.96 | 4.15 and 4.22 | 4.45 | 2.97 and 3.10 |
| off-side drain when S1 - S2 reaches the fold (V) | 1.800 | 1.772 | 1.980 | 1.917 |
| period (ns) | 40.9 | 39.6 | 28.5 | 25.9 |

The ramp is within 1.5 to 2% and the fold level is only a reference for the split, so the error is in the switching delay. The switching run started from a DC state, with both drains settled. In the oscillator the drain that has just turned off rises through its 28 kohm load and is still 28 mV (tt) to 63 mV (ff_hot) short of T when the next switching comes (doc/notes/osc_core-extracted-drain-load.md). That drain is the gate of the conducting device, whose source sits lower by about as much, so S2 reaches the level where the other device turns on at a smaller S1 - S2 and the switching is shorter. The shortfall grows as the half period shrinks, which is why the model read lowest at high current and at ff_hot, and why its transfer was too straight.

## Fix

The switching run now goes on through three switchings, and t_d is the mean time past the fold in the second and third (model/figures.py, switching_delay). Each of those comes one ramp after the switching before it, so its drains carry the same history as in the oscillator, and the two take one direction each. The run is 7·C·ΔVeff/I + 20 ns long instead of 4·C·ΔVeff/I + 10 ns. At 1.3 V the delay is now 4.22 ns at tt and 3.16 ns at ff_hot, against 4.15 and 4.22 ns, and 2.97 and 3.10 ns, in the vco.

The model bench also simulates the whole vco at 0.7 and 1.3 V with the midscale bench's deck, and prints f_low_error_pct and f_high_error_pct beside f_mid_error_pct, with transistor_f_low_mhz and transistor_f_high_mhz.

## Results

Model bench at each corner (`signoff sim signoff/converter.toml model --corner CORNER`), extracted core with input_mux and vi_converter from their schematics. The figures before the fix come from the committed model run on the same netlists, and the transistors' from the new bench's own vco runs. Errors are model against transistors.

| Corner | Input | Transistors (MHz) | Model before (MHz) | Model after (MHz) |
|---|---|---|---|---|
| tt | 0.7 V | 8.503 | 8.559 (+0.66%) | 8.566 (+0.74%) |
| tt | 1.0 V | 16.530 | 16.497 (-0.20%) | 16.620 (+0.54%) |
| tt | 1.3 V | 25.199 | 24.400 (-3.17%) | 25.324 (+0.50%) |
| ss_cold | 0.7 V | 5.315 | 5.358 (+0.81%) | 5.361 (+0.87%) |
| ss_cold | 1.0 V | 11.232 | 11.285 (+0.47%) | 11.306 (+0.66%) |
| ss_cold | 1.3 V | 17.531 | 17.420 (-0.63%) | 17.651 (+0.69%) |
| ff_hot | 0.7 V | 14.038 | 14.071 (+0.23%) | 14.110 (+0.52%) |
| ff_hot | 1.0 V | 25.364 | 24.700 (-2.62%) | 25.442 (+0.31%) |
| ff_hot | 1.3 V | 38.555 | 34.981 (-9.27%) | 38.450 (-0.27%) |

The model's INL over the seven points went from 0.23, 0.90 and 0.52% to 1.13, 1.23 and 2.01% at tt, ss_cold and ff_hot. The transfer bench gave 1.14, 1.20 and 2.32% on the extracted core in the last CI run, with the leaves then committed. What is left is at most 0.9%. At 1.3 V the model's ramp is 1.5% (tt) and 2% (ff_hot) steeper than the vco's, because the held tail current is 0.5 to 0.7% high and the probed C 0.8 to 1.8% low, and at ff_hot the delay is still 0.12 ns long, which offsets it.

With input_mux and vi_converter also extracted, the same bench gave errors of 0.76, 0.57 and 0.52% (tt), 0.87, 0.66 and 0.69% (ss_cold) and 0.66, 0.45 and 0.12% (ff_hot) at 0.7, 1.0 and 1.3 V, with the model's INL at 1.13, 1.23 and 2.01%.

The three vco runs take 35 to 50 s, so the bench runs them in a second ngspice beside the block runs. On the fully extracted netlists it took 1 min 20 s at tt, 1 min 38 s at ss_cold and 1 min 34 s at ff_hot. Before the fix it took 1 min 51 s to 2 min 6 s on the schematic leaves. The longer switching runs add about 5 s.
