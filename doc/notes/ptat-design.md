# ptat design

ptat makes VPTAT from the ΔVBE of two banks of sky130_fd_pr__pnp_05v5_W3p40L3p40, one unit (QA) and eight separate instances (QB1 to QB8), each with its collector and base on VSS. Three equal PMOS legs feed the unit, the bank through R1, and R2. A forcing amplifier drives the legs' common gate (mirror_gate) so that the unit's emitter and the top of R1 sit at the same voltage, which puts kT/q ln 8 across R1. The R2 leg carries the same current, so

VPTAT = (R2/R1) (kT/q ln 8 + Vos)

with R2/R1 = 17 and Vos the amplifier's input offset. A unity-gain buffer copies r2_top onto the VPTAT pin, which drives VG through input_mux. The buffer's own offset adds to VPTAT without the factor of 17.

## Sizing

| Part | Devices | Size | Reason |
|---|---|---|---|
| legs | MA, MB, MR, pfet_01v8_lvt | W=4 L=16, 1.0 uA each at tt | lvt keeps mirror_gate near 0.66 V at ss_cold and 1.62 V; 64 um2 keeps the legs within about 1% |
| forcing pair | MN1, MN2, nfet_01v8 | W=32 L=8 | standard NMOS matches about three times better than lvt here; 256 um2 gives about 0.3 mV sigma |
| amplifier loads | ML1, ML2, pfet_01v8 | W=8 L=14 | long standard devices keep their share of the offset below the pair's; longer ones put the loads' pole too close to the loop's crossover |
| amplifier tail | MT with RT, nfet_01v8 | W=128 L=1 on one 27.7 kohm unit, 2.2 uA | see the note on the amplifier latch |
| bias | MD (one leg unit) into ND (nfet_01v8 W=8 L=1) | 1.0 uA | weak inversion, so that RT bounds the tail |
| buffer | MBN1, MBN2 nfet_01v8 W=4 L=4; MBP1, MBP2 pfet_01v8_lvt W=2 L=8; MBT W=8 L=1 | 1.0 uA | see the note on the buffer and the supply |
| R1, R2, RT | res_high_po_0p69, L=58 per segment | 2, 34 and 1 segments of about 27.7 kohm | equal segments, so that R1 and R2 can be interleaved from one row of 36 |
| kick and compensation | MC, nfet_01v8_lvt W=24 L=16, between mirror_gate and enable_n | about 3 pF | the loop's dominant pole, and the wake kick below |
| emitter lift | CLA, CLB, cap_mim_m3_1 8 x 8 um, from enable_d | about 0.13 pF each | below |

R2/R1 is 17 rather than 17.7 because the amplifier's systematic offset (1.5 mV at tt, from the loads' unequal drain voltages) adds about 25 mV, so VPTAT is 0.952 V at 27 C. The 30-sample spread of Vos at tt is 0.41 mV sigma (scratch operating-point deck, 30 samples), so 3 sigma of Vos times R2/R1 is 21 mV. A pair of W=40 and loads of W=10 L=16 brought this to 0.36 mV (18.4 mV), and cost 0.6 us of settling at ss_cold.

The current at tt is 7.2 uA: three legs of 1.0 uA, 1.0 uA of bias, 2.2 uA of tail and 1.0 uA of buffer. It rises to 8.9 uA at ff_hot and 9.0 uA in the worst sample there.

## Power-down and wake

With EN low, mirror_gate is pulled to VDDA, and bias_n, both emitters and VPTAT are held at VSS, so no branch conducts. Its power-down current is 0.05 nA at tt and 4.7 nA at ff_hot.

A wake has three parts. First enable_n falls, and through MC it pulls mirror_gate down by about half of VDDA, near its operating point. One inverter later enable_d rises and lifts both emitters through CLA and CLB to about VBE, so that the forcing pair is in its input range at once instead of after its 0.9 pF of gate has been charged by a 1 uA leg. Last, MS1 pulls mirror_gate down from the node start, which was precharged high in power-down, until r2_top passes the threshold of MS2 at about half its final voltage. MS2 then discharges start, and nothing pulls it up again while EN is high, so the start-up draws no current once it has released.

MS1 is what guarantees that ptat leaves the zero-current state. After an EN low pulse that is shorter than r2_top's fall through R2, start is released at once, so the MC kick alone restarts ptat. The planted fault tests/faults/ptat_kick_capacitor_on_vss.patch returns MC to VSS, and VG then does not settle after the 50 ns pulse at tt and ss_cold.

## Loop

The loop gain was measured in a scratch deck with the loop broken between the amplifier's output and the leg gates and the gate load copied onto the output side.

| Corner | Crossover | Phase margin |
|---|---|---|
| tt | 245 kHz | 67 degrees |
| ss_cold | 253 kHz | 62 degrees |
| ff_hot | 194 kHz | 72 degrees |

The closed loop settles with a time constant of about 0.65 us, which sets the wake time. The crossover is low because mirror_gate carries about 6 pF of gate at a 1 uA current level, and the second poles (the amplifier's mirror and the pair's gate on R1) sit near 1 MHz for the offset that the pair and loads are sized for.

## PNP models

Measured with 1 uA of emitter current in each bank, the unit alone against eight separate instances, in a scratch deck at each corner's temperature.

| Corner | VBE (unit) | ΔVBE | kT/q ln 8 | ratio | base current (unit) | beta, unit at 1 uA | beta, bank device at 125 nA | ideality from 1 to 2 uA |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.6796 V | 54.42 mV | 53.79 mV | 1.012 | 65.7 nA | 14.2 | 13.1 | 1.013 |
| ss_cold, -20 C | 0.7714 V | 45.91 mV | 45.36 mV | 1.012 | 71.7 nA | 12.9 | 11.5 | 1.013 |
| ff_hot, 85 C | 0.5602 V | 64.96 mV | 64.18 mV | 1.012 | 57.5 nA | 16.4 | 15.5 | 1.015 |

The legs force equal emitter currents, and the bank's devices run at an eighth of the current with a lower beta, so ΔVBE is 1.2% above kT/q ln 8 at every corner. That is a gain, and the slope below includes it.

## Results

Every figure is on the schematics (`--schematic`), with `signoff sim signoff/converter.toml ptat_startup ptat_mismatch --corner C --schematic -j 2`, and `--samples 30` at tt.

| Figure | tt | ss_cold | ff_hot | 30 samples at tt |
|---|---|---|---|---|
| vptat_settle_ns | 3070 | 4508 | 2644 | 3027 to 3114 |
| vptat_v at the corner | 0.952 | 0.813 | 1.126 | 0.921 to 0.972 |
| ptat_current_ua | 7.21 | 5.64 | 8.85 | 7.09 to 7.36 |
| VPTAT at -20, 27 and 85 C | 0.813, 0.952, 1.122 | | | 0.782 to 1.142 |
| ptat_supply_mv | 0.74 | 2.92 | 18.4 | 0.38 to 1.09 |
| temperature_error_k | 0.32 | 2.74 | 0.47 | 0.24 to 1.16 |

Since then the bench's wakes last 8 us and its step is 5 ns; in the CI run at c42e7c8 vptat_settle was 3074, 4496 and 2645 ns, and 3031 to 3118 ns over the samples. The nominal slope is 2.945 mV/K, from the tt run above. The temperature error at tt is the curvature of VPTAT against a straight line through 27 C. At ss_cold it also holds the slope of another process, which the host's arithmetic does not see in this bench.

## Limits

The supply figure holds at tt, where its row is. At ff_hot and 1.62 V, MR is near the edge of saturation (VPTAT is 1.12 V at 85 C, leaving about 0.5 V across MR), and VPTAT moves 18 mV from 1.62 to 1.98 V. At ss_cold it moves 2.9 mV. A part at 85 C and 1.62 V will read a lower temperature by several kelvin than one at 1.98 V until the R2 leg has more headroom, for example from a lower VPTAT or a wider MR.

The worst wake is 4.5 us at ss_cold, against the aim of about 4 us.

## The schematic file

xschem/ptat.sch was first written out by a throwaway script while the devices were sized, and that script was not kept. The schematic is the source now and is edited as a schematic, like the other leaves.
