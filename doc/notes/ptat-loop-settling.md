# ptat: slow and ringing wake of the forcing loop

With the first amplifier (loads W=6 L=20, 1.2 uA of tail), VG had not settled 6 us after EN rose at any corner. Three causes were found in the waveforms and the loop gain:

- The phase margin was 37 degrees at 343 kHz, since the amplifier's mirror pole and the pair's gate capacitance on R1 both sat near 1 MHz. VG rang with a period of about 2.5 us.
- The start-up pulled mirror_gate down with about 0.5 uA, so ptat took 2.8 us to reach its current, and overshot by a factor of two when it released.
- The emitters took about 1 us to rise to VBE, charging the pair's 0.9 pF of gate from a 1 uA leg. Until then the amplifier was out of its input range and could not stop the overshoot.

We fixed it in three steps. The tail was raised to 2.2 uA and the loads shortened to L=14, which moved the second poles up. A capacitor from mirror_gate to enable_n (MC) is the loop's dominant pole and also kicks mirror_gate near its operating point when enable_n falls. Two small MIM capacitors from a delayed enable lift the emitters to about VBE at wake. The phase margin is now 62 to 72 degrees and the worst wake is 4.5 us at ss_cold.
