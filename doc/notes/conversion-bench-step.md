# conversion bench: still over its 4-minute budget

## What failed

The plan gives the conversion bench at most 4 minutes a corner alone. Alone at tt it took 9 min 56 s of wall time and 574 s of CPU (`signoff sim signoff/converter.toml conversion --corner tt`, 2026-12-25), 10 min 10 s at ss_cold and 12 min 10 s at ff_hot with other runs on the machine. The run is 364,553 time points over 65.7 us, about 1.6 ms each, so the 0.2 ns maximum step sets the number of points and the device evaluations of the vco set the cost of each.

## Attempts

Each attempt was held to the same three conversions and to counts that do not move (136, 265 and 404 at tt, 85, 180 and 281 at ss_cold, 224, 407 and 618 at ff_hot).

1. A longer maximum step. At 1.3 V and tt the oscillator runs 0.11% fast at 0.2 ns against 0.05 ns, 0.57% fast at 0.5 ns and 0.83% fast at 1 ns, where the 1.3 V count went from 404 to 408. The closest count sits 0.075 of a period from the next one (tt, 0.7 V, at the window's close), so a shift of 550 ppm flips it, and even a 0.3 ns step (about +1400 ppm) is too much.
2. Other integration settings at a 1 ns step: a tight truncation-error tolerance (trtol=0.2) gave +2334 ppm and was no faster, and Gear integration +2373 ppm. Device bypass saved about 30% of the evaluation time but moved the frequency by -308 ppm, against 200 ppm of margin on the ff_hot count at 1.0 V.
3. KLU and a save list of only the vectors that the bench writes. These change no count and no printed frequency, cut the peak memory from 1.6 GB to 0.6 GB, and save about 12% of CPU on a short deck run side by side with the old one. The whole bench then took 9 min 52 s at tt, 8 min 59 s at ss_cold and 10 min 40 s at ff_hot, with other runs on the machine.

## Where it stands

The bench keeps the 0.2 ns step with KLU and the short save list, and the budget stays open in signoff/pending. Note that the 0.2 ns step is itself 0.11% fast against 0.05 ns, so a converged simulation would probably read 406 instead of 407 at ff_hot and 1.0 V. Both are within the conversion row's 2 counts. A faster bench needs fewer devices for the same circuit, for example the fingers of the extracted cells folded into one instance each, which the drawn input chain will need anyway.

## Fourth attempt: folded fingers

The extracted netlists that the benches simulate now have each device's fingers folded into one nf instance, with the shorted dummies dropped (doc/notes/extracted-fingers-folded.md). With every analog leaf drawn and folded, the bench took 216 s of wall time and 206 s of CPU at tt beside one other run, 205 s and 187 s at ss_cold and 265 s and 247 s at ff_hot beside seven other runs, and 240 s and 230 s alone at ff_hot (`signoff sim signoff/converter.toml conversion --corner CORNER`, 2026-12-25). On the same machine the bench at the previous commit, with the core unfolded and the two input leaves from their schematics, took 297 s of wall time and 286 s of CPU at tt, so this machine is about twice as fast as the one that gave the figures above. The counts are 136, 264 and 403 at tt, 85, 180 and 281 at ss_cold and 224, 406 and 617 at ff_hot, one count lower than before at four of the nine points, because the drawn V-I converter and the new wire loads on VG and NB lower the frequency by about 0.15%.
