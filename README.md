# seafoam-count

seafoam-count is a voltage-to-count converter for a duty-cycled sensor hub on SKY130. When EN rises it wakes, turns a sensor voltage of 0.7 to 1.3 V into a frequency, counts that frequency over a window of 16, 32 or 64 us timed by a 4 MHz reference clock, reports a 12-bit count with DONE, and sleeps again when EN falls. The oscillator stores its first half-cycle as charge on its timing capacitor while it is powered down, so its period is within 1% of final 110 to 210 ns after EN. A test mode takes the input from a force pin and brings the oscillator divided by 16 out on TP. A two-point trim, found on the tester from two test-mode counts and loaded on the TRIM_GAIN and TRIM_OFFSET pins, turns the count into the input in millivolts. With CONT high the windows follow one another with no gap and the oscillator's phase is carried from each window to the next, so the mean of N counts resolves 1/N of a count, and SEQ[1:0] tells the host each new COUNT. With TSEL high the converter counts its own PTAT voltage (VPTAT, about 0.95 V at 27 C and 2.9 mV/K) in place of VIN, as a raw count from which a host can follow the die's temperature.

```
 VIN ---10k----+   (every analog block below but ptat is drawn, and the benches simulate its extraction)
 VFORCE --1k---+
 [ptat]-VPTAT--+-[input_mux]--VG--[vi_converter]--NB-->+---------------------- core -----------------------+
                  EN, TM, TSEL                         | [tail_mirror]==S1,S2==[osc_core]--D1,D2--[shaper]--+--CLKOSC
                  analog blocks on VDDA                |                       (MIM timing cap)             |    |
                                                       +----------------------------------------------------+    |
 REFCLK, EN, TM, WSEL[1:0], CONT, TSEL, TRIM_GAIN[15:0], TRIM_OFFSET[11:0] ---> [conv_ctrl] <--------------------+
                                                        COUNT[11:0], DONE, SEQ[1:0], TP on VDDD
```

## Results

The figures below come from the CI run of 2026-12-26 in a fresh clone at commit f81e652, the temperature channel with all its rows (its build/signoff/*/spec/values.csv and the benches' logs). The CI run at c42e7c8 just before it, without the row vptat_range_temperature, gave the same value for every other row. Every count, frequency and error of VIN is the same as in the CI run at 9a9d80b, before the temperature channel. Every analog leaf but ptat is drawn, and every transistor bench simulates the extracted leaves: input_mux and vi_converter as Magic extracted them with each device's fingers folded, and the core (osc_core, tail_mirror and shaper with their wiring) likewise with the clamp wells' junction added. ptat, not drawn yet, is simulated from its schematic, and so is the logic's first gate, a kit cell. Signoff's own table calls these rows "on the schematic" because that cell is not extracted. Corners: tt is 1.8 V and 27 C. ss_cold is slow process, 1.62 V and -20 C with high resistors and capacitors. ff_hot is fast process, 1.98 V and 85 C with low resistors and capacitors. Rows that the specification states at the typical corner run at tt only.

| Row | Limit | tt | ss_cold | ff_hot | Source and bench |
|---|---|---|---|---|---|
| f_high (1.3 V input) | at least 16 MHz | 25.2 | 17.5 | 38.5 | extracted leaves, transfer |
| f_ratio (1.3 V over 0.7 V) | at least 2.5 | 2.96 | 3.30 | 2.75 | extracted leaves, transfer |
| linearity (seven points) | at most 3% of span | 1.14 | 1.20 | 2.30 | extracted leaves, transfer |
| input_headroom (input Vds at 1.3 V) | at least 150 mV | 620 | 308 | 946 | extracted leaves, transfer |
| settle (1% of final period, from EN) | at most 500 ns | 150 | 210 | 113 | extracted leaves, startup |
| supply_shift (1.62 to 1.98 V) | at most 4% | 1.30 | 1.73 | 0.97 | extracted leaves, supply |
| active_current (1.3 V input, ptat on) | at most 450 uA | 214 | | | extracted leaves, power |
| powerdown_current (EN, TM and TSEL low, 1 us after EN falls) | at most 1 uA | 0.024 | 0.021 | 0.185 | extracted leaves, power |
| test_pin (16 f(TP) against f(CLKOSC)) | at most 0.5% | 0.0005 | | | extracted leaves, testmode |
| conversion_typical, conversion (COUNT error) | at most 2 LSB | 0.64 | 0.10 | 0.42 | extracted leaves, conversion |
| count_rises (smallest COUNT step) | at least 1 LSB | 128 | 95 | 182 | extracted leaves, conversion |
| window_after_settle | at least 0 ns | 887 | 1097 | 885 | extracted leaves, conversion |
| model_agreement (model against transistors at 1.0 V) | at most 3% | 0.57 | 0.66 | 0.45 | model against extracted leaves, model |
| model_low_agreement (project row, at 0.7 V) | at most 3% | 0.76 | 0.87 | 0.66 | model against extracted leaves, model |
| model_high_agreement (project row, at 1.3 V) | at most 3% | 0.52 | 0.69 | 0.12 | model against extracted leaves, model |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0 of 85 cases, 0 bits (one run) | | | RTL in Icarus, logic |
| flow_violations | 0 | 0 (one run) | | | routed logic, flow |
| flow setup and hold slack, slow corner | no negative slack | 12.27 and 0.161 ns (one run) | | | routed logic, flow |
| flow setup and hold slack, fast corner | no negative slack | 14.71 and 0.103 ns (one run) | | | routed logic, flow |
| mismatch_spread (stretch) | 3 sigma within 5% | 3.1% (30 samples) | | | extracted leaves, midscale |
| resolution (stretch) | at least 9 bits | 11.40 | 11.10 | 11.72 | model, from its noise estimate |
| wake_overshoot (project row) | at most 100 mV | 50.8 | 46.0 | 54.4 | extracted leaves, startup |
| restart_settle (project row) | at most 500 ns | 242 | 374 | 138 | extracted leaves, restart |
| trimmed_error (project row, 64 us, trimmed at the corner) | at most 3% of span | 1.17 | 1.83 | 2.17 | extracted leaves and RTL, trim |
| trimmed_error_16us (project row, same codes) | at most 3% of span | 1.33 | 2.17 | 2.33 | extracted leaves and RTL, trim |
| trim_arithmetic (project row, RTL against tools/trim.py) | 0 | 0 | 0 | 0 | RTL, trim |
| continuous_sum (project row, second and third of three back-to-back 16 us counts against the CLKOSC cycles, 1.0 V) | at most 1 count | 0 (265 + 265 against 530) | | | extracted leaves and RTL in d_cosim, continuous |
| trim_drift_mv (tester's 27 C trim read at the corner, no row) | goal 18 mV, pending | 7 | 67 | 110 | extracted leaves and RTL, trim |
| field_error_mv (after a one-point offset update, no row) | | 12 | 23 | 47 | extracted leaves and RTL, trim |
| vptat_settle (project row, VG within 1 mV from EN with TSEL high) | at most 6000 ns | 3074 | 4496 | 2645 | ptat schematic, extracted leaves, ptat_startup |
| vptat_settle_mismatch (project row, 30 samples at tt) | at most 6000 ns | 3031 to 3118 | | | ptat schematic, extracted leaves, ptat_startup |
| vptat_range (project row, VPTAT at the corner's conditions) | 0.75 to 1.25 V | 0.952 | 0.813 | 1.126 | ptat schematic, ptat_startup |
| vptat_range_temperature (project row, -20, 27 and 85 C at the corner's process and supply) | 0.75 to 1.25 V | 0.813 to 1.122 | 0.813 to 1.112 | 0.816 to 1.126 | ptat schematic, ptat_mismatch |
| vptat_range_mismatch (project row, -20, 27 and 85 C, 30 samples at tt) | 0.75 to 1.25 V | 0.782 to 1.142 | | | ptat schematic, ptat_mismatch |
| ptat_current (project row) | at most 10 uA | 7.21 | 5.64 | 8.85 | ptat schematic, ptat_startup |
| ptat_supply (project row, VPTAT from 1.62 to 1.98 V) | at most 2 mV at tt | 0.74 | (2.9) | (18) | ptat schematic, ptat_mismatch |
| N_T, temperature channel's 64 us count at the corner (no row) | | 974 | 475 | 1959 | extracted leaves, ptat schematic and RTL, trim |
| N_T0, the same at 27 C and 1.8 V on the corner's process (no row) | | 974 | 729 | 1335 | extracted leaves, ptat schematic and RTL, trim |

The conversion bench reads these counts for 16 us windows (extracted leaves, same run):

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.7 V | 136 | 85 | 224 |
| 1.0 V | 264 | 180 | 406 |
| 1.3 V | 403 | 281 | 617 |

Every transistor row above holds at least 5% inside its limit at every corner, and at the eight crossings of doc/crossings.md, where the least margins are f_ratio 2.633 and INL 2.29%. f_high at ss_cold, 17.5 MHz, is 9.7% inside its limit; a lower R1 would raise it, but it would move the tester's count ranges, which were set with 10% of margin from the trim bench, so it was not done here.

The drawn blocks have their own configurations, and both end in SIGNOFF PASS in the same CI run. `signoff run signoff/core.toml` gives zero DRC errors in both decks, LVS match and extraction of the three core blocks and the core, core_area 6905 um2, and core_settle 146, 182 and 122 ns at tt, ss_cold and ff_hot (extracted core, benches/core.sp). `signoff run signoff/frontend.toml` gives zero DRC errors, LVS match and extraction of input_mux, with its third gate, and vi_converter, and holds their rows on Magic's netlists of each block alone:

| Row (project) | Limit | tt | ss_cold | ff_hot | Source and bench |
|---|---|---|---|---|---|
| mux_path_difference (VFORCE path against VIN path at VG) | at most 0.5 mV | 0.0002 | 0.0002 | 0.0002 | extracted input_mux, benches/blocks/input_mux.sp |
| mux_ptat_path_difference (VPTAT path against VIN path at VG, TM low and high) | at most 0.5 mV | 0.0001 | 0.0001 | 0.0011 | extracted input_mux, benches/blocks/input_mux.sp |
| vi_current_ratio (NB current, 1.3 V over 0.7 V input) | at least 2.75 | 3.70 | 4.31 | 3.26 | extracted vi_converter, benches/blocks/vi_converter.sp |
| input_mux_area | at most 250 um2 | 218 | | | layout |
| vi_converter_area | at most 4800 um2 | 4350 | | | layout |

In the earlier CI run at a5dc568 the frontend configuration ended in SIGNOFF FAIL, because signoff refused the mux's path difference of a few uV as not printed in mV. The bench now declares the figure as printed (commit d792157).

All eight planted faults were caught in that run, as in the run at c42e7c8: the clamps drawn without their deep n-well fail LVS of osc_core (core configuration); the SELF wire of input_mux drawn onto the VIN gate fails LVS of input_mux (frontend configuration); in the converter configuration the enable delay without its MOS capacitor fails wake_overshoot, R1 entered as ten segments in place of eight in schematic and layout fails f_high, a counter that wraps at 4095 fails logic_bench, a trim that scales the 16 us count by 2 instead of 4 fails logic_bench, a continuous-mode counter cleared at each boundary, so that every count is one short, fails logic_bench, and ptat's kick capacitor tied to VSS, so that a wake after a short EN low pulse never settles, fails vptat_settle. `signoff run signoff/converter.toml` ends in SIGNOFF PASS: every row is met at every corner and every fault is caught. What is still open is listed in signoff/pending, which CI prints: the drift of a part trimmed only on the tester (7, 67 and 110 mV at tt, ss_cold and ff_hot against a goal of 18 mV), the conversion bench's time (337 to 426 s a corner in CI, over its 4 minutes), the continuous bench's time (269 s in CI, over its 3 minutes), the trim bench's growth with the temperature channel (120 to 160 s a corner in CI, over the plan's one minute more a corner), and the CPU time of the whole CI run, over the plan's 50 core-minutes. None has a row of the sign-off, so signoff does not judge them. ptat, simulated wherever the vco runs, adds about a third to the CPU of every whole-circuit run (doc/design_review.rst, P5). CI took 1179 s of wall time and 80.6 core-minutes of CPU on an 8-core machine in that run (1234 s and 88.3 core-minutes at c42e7c8, 1213 s and 81.8 core-minutes at 9b19b95, after a logic-bench check was shared, 1501 s and 106.5 core-minutes at 067d2cb and 1319 s and 90.3 core-minutes at f413c34, both of which changed documents only, with every value the same; the cause of those runs' longer times was not looked into), against 827 s and 57.3 core-minutes in the run at da9255a before the temperature channel; signoff's spec item of the converter took 697 s and its faults 424 s, with the benches side by side. The first CI run of the channel, at 4f4390a, failed: the model bench stopped at tt and ss_cold on a switching run whose stop time fell half a step after its last step (doc/notes/model-switching-stop-time.md). It took 1202 s and 81.3 core-minutes with those benches cut short.

The model's own figures, printed by the model bench in the same run under names that say they are the model's and held to no limit:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| frequency at 0.7 V, model / transistors (MHz) | 8.569 / 8.504 | 5.365 / 5.319 | 14.12 / 14.03 |
| frequency at 1.3 V, model / transistors (MHz) | 25.33 / 25.20 | 17.67 / 17.55 | 38.48 / 38.52 |
| INL over seven points and over 31 points (% of span) | 1.13, 1.32 | 1.23, 1.59 | 2.01, 2.37 |
| supply sensitivity at 1.0 V (%) | 1.27 | 1.69 | 0.91 |
| COUNT over 64 us at 1.3 V | 1621 | 1130 | 2462 |
| period jitter at 1.0 V, ESTIMATE (ps rms) | 55.6 | 72.6 | 43.3 |

The model now holds within 0.9% of the transistors at 0.7, 1.0 and 1.3 V at every corner, and its INL comes within 0.3% of the transistors' (doc/notes/model-switching-history.md). The jitter and the resolution row are estimates from `.noise`, as the model section says.

## Getting started

Two commands run the main job and the tests on a fresh machine with the tools below:

```
make convert VIN=1.0      # netlists, draws and extracts the leaves, builds the logic, simulates one 16 us conversion at tt
make test                 # the measurement tests (pytest)
```

`make convert` simulates every analog leaf as drawn and extracted, as the sign-off benches do. At tt `make convert VIN=1.0` prints COUNT = 264, SEQ = 1 and DONE = 1 (run of 2026-12-25, 70 s of ngspice), the count that the conversion bench reads at 1.0 V. `make convert TSEL=1 WSEL=10` converts the temperature channel instead and prints the raw count of VPTAT with no VIN needed: COUNT = 976 at tt (run of 2026-12-26, 389 s of ngspice beside other runs), against the trim bench's 973 and 974 over eight phases. It also takes `WSEL=01` or `WSEL=10` for the 32 and 64 us windows, and `TRIM_GAIN=` and `TRIM_OFFSET=` for the trim codes, in which case it prints COUNT in mV (for example `make convert VIN=1.0 TRIM_GAIN=36700 TRIM_OFFSET=395` printed COUNT = 989 in a run of 2026-12-25). `make convert VIN=1.0 CONT=1` simulates three back-to-back windows and prints each COUNT with its SEQ and their mean: 265, 264 and 265 at SEQ 1, 2 and 3 in a run of 2026-12-25, which took 194 s of ngspice. It refuses a VIN that is not a number or lies outside 0 to 1.8 V, and a code, WSEL, CONT or TSEL that it cannot use, with its reason and before anything is built or simulated. It prints the simulated time as it goes. It needs numpy, scipy, pytest, matplotlib and klayout (`pip install -r requirements.txt`), ngspice 45 with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, Yosys, `signoff` and the SKY130 PDK under `$PDK_ROOT` (default /opt/pdk).

The project is signed off by `signoff`, a tool the project needs but does not contain. `signoff run signoff/converter.toml` runs every bench at every corner on the extracted leaves and holds each figure to the specification, and `signoff run signoff/core.toml` and `signoff run signoff/frontend.toml` check the drawn core and the drawn input chain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that everything that failed is on the pending list. The rows on that list now, the drift after the tester's trim and the benches' and CI's CPU time, are the project's own, which signoff does not judge. While designing, one bench runs at one corner with `signoff sim signoff/converter.toml BENCH --corner tt`, the block benches with `signoff sim benches/blocks/blocks.toml BENCH --corner tt`, and `signoff extract signoff/core.toml CELL` (or `signoff/frontend.toml` for input_mux and vi_converter) checks and extracts one drawn cell in seconds.

CI (`.ci/run`) installs the packages, runs `make all`, `make test`, then `signoff run` on each configuration in signoff/, prints signoff/pending, its own wall time and the CPU time of every process it ran.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | conversion control and outputs, equal to VDDA in every bench |
| VSS | ground | 0 V | common ground |
| VIN | analog in | 0.7 to 1.3 V from 10 kohm | sensor voltage |
| VFORCE | analog in | 0.7 to 1.3 V from 1 kohm | tester force pin, used when TM is high |
| REFCLK | digital in | 4 MHz | window time base |
| EN | digital in | | high wakes the analog and starts a conversion, low is power-down and reset; must be low while VDDD comes up, because conv_ctrl has no power-on reset |
| TM | digital in | | test mode |
| WSEL[1:0] | digital in | 00: 16 us, 01: 32 us, 1x: 64 us | window length |
| TRIM_GAIN[15:0] | digital in, static | 0 to 65535 | trim gain in mV per 64 us count, 2^-16 mV a step; 0 leaves COUNT raw |
| TRIM_OFFSET[11:0] | digital in, static | -2048 to 2047 | trim offset in mV, two's complement |
| CONT | digital in, static | | back-to-back windows with the oscillator's phase carried; ignored in test mode |
| TSEL | digital in, static | | converts VPTAT in place of VIN or VFORCE (over TM); COUNT is the raw count |
| COUNT[11:0] | digital out | 20 fF | count of the last window, or the input in mV when trimmed; saturates at 4095, 0 in power-down and after a timeout |
| DONE | digital out | 20 fF | COUNT is valid |
| SEQ[1:0] | digital out | 20 fF | COUNTs written since EN rose, modulo 4 |
| TP | digital out | 1 pF | CLKOSC divided by 16 when TM is high, low otherwise |

## How it works

The input mux passes VIN (or VFORCE in test mode, or VPTAT with TSEL, over TM) to VG through transmission gates, and holds VG at VSS in power-down. The V-I converter sets I = (VG - VGS)/R with a long nfet_01v8_lvt input device (W=40 L=4) over a 12.6 kohm res_high_po resistor, and a self-cascoded pfet_01v8_lvt mirror delivers I to NB, the diode of the tail mirror. The tail mirror copies I into both tails of the oscillator, from about 12.5 uA at 0.7 V to 46 uA at 1.3 V (tt, vi_converter block bench).

The oscillator is a source-coupled NMOS pair with its timing capacitor between the sources, two cap_mim_m3_1 halves of 23 x 11 um with swapped plates (about 1.05 pF). Each drain is pulled up by a res_high_po load of eight 7 um segments in series, 30.6 kohm with the heads that each segment carries, and clamped by a diode-connected nfet_01v8_lvt whose body sits on its source, so the swing is one lvt VGS, about 0.55 V, with no body effect. Each half period the tails move the capacitor by twice the swing, so f = I/(4 C dV). The pair runs deeper in weak inversion than the clamps, so the balanced state, with both sides conducting, is unstable (loop gain 1.65 to 7.7 over 15 to 60 uA at the three corners, from benches/blocks/osc_sizing.sp with the schematic's devices and ideal tails). The load resistors were 41 kohm until the core was drawn. The extracted drain load then made the transfer convex at ff_hot, and the shorter resistors fixed that (doc/notes/osc_core-extracted-drain-load.md).

In power-down side 1 of the core (S1 and D1) is held at VDDA and side 2 (S2 and D2) at VSS, so the capacitor stores VDDA and no device conducts. When EN rises, side 2 is lifted by its pair device while S1 and D1 stay held, and a delayed enable releases them about 40 ns later. The tails then discharge S1, and that ramp is the first half-cycle. The startup plot shows it:

![wake-up](doc/img/startup.png)

ptat makes VPTAT from the ΔVBE of one vertical PNP and a bank of eight at equal currents: a forcing amplifier holds the unit's emitter and the top of R1 at one voltage, a third mirror leg drives R2 = 17 R1, and a unity-gain buffer drives VPTAT, about 0.95 V at 27 C and 2.9 mV/K, at 5.6 to 8.9 uA. It runs whenever EN is high. A MOS capacitor from its mirror gate to the inverted EN kicks it at each wake, and a start node that releases at half of VPTAT makes sure it leaves the zero-current state (doc/notes/ptat-design.md).

![VPTAT](doc/img/vptat.png)

The shaper compares D1 and D2 with a small NMOS pair whose tail is a quarter of the oscillator's, so it switches at the crossing of the drains, and a skewed inverter and a buffer give CLKOSC at full logic levels.

The conversion control (rtl/conv_ctrl.sv) synchronises EN, TM and WSEL, waits 8 oscillator cycles for a ready flag, opens the window at the later of that flag and three REFCLK cycles, gates a saturating 12-bit counter in the oscillator domain, and copies the count into COUNT once the gate has come back low. Timeouts give DONE with COUNT at 0 when the oscillator does not answer. With a trim gain loaded and TM low, it first corrects the count to millivolts, COUNT = TRIM_OFFSET + ((TRIM_GAIN x N64 + 2^15) >> 16) with N64 the count scaled to 64 us, by a shift-and-add multiply of 14 REFCLK cycles, so a trimmed DONE comes 3.5 us after a raw one. The codes are latched when the window opens. With CONT high the windows follow one another with no gap. A 14-bit counter in the oscillator domain runs on without being cleared, it is sampled at each window boundary through a two-flip-flop handshake, and each COUNT is the difference of two samples, held at 4095 above that. Every oscillator period therefore falls in exactly one window, and the sum of N counts is exact to one count. Each COUNT is written once, about 1 us after its boundary (3.5 us more when trimmed, and up to two REFCLK cycles more with the slowest oscillator, as the datasheet's Continuous mode section gives), and held for a whole window while SEQ steps. TSEL is latched with TM, WSEL and CONT, gives a raw count, and lengthens the wake wait by 20 REFCLK cycles, so that the window opens at least 6.0 us after EN, after VG has settled through ptat (doc/notes/conv_ctrl-temperature-channel.md). In ngspice the logic runs through d_cosim with Icarus, behind a sky130_fd_sc_hd__clkbuf_1 in transistors that loads the shaper as the logic's first gate does.

![transfer](doc/img/transfer.png)

The plots are drawn by `python3 tools/plot.py build/signoff/converter/spec doc/img` from the transfer and startup runs of the CI run named above (extracted core); the same command draws the VPTAT plot above (ptat_mismatch) and the supply, count and jitter-estimate plots of doc/datasheet.md.

## Model, logic bench and flow

The model (model/) computes f = 1/(4 C dVeff / I + 2 t_d), the two ramps of the timing capacitor and two switchings, with every term from a short block simulation of the same netlists at the same corner and supply: the tail current I with the oscillator's sources and drains held on one level, the fold of the capacitor voltage dVeff from a sweep of the current forced across it, C from an AC probe between S1 and S2, and the switching delay t_d from one transient per input that starts half way up a ramp and runs through three switchings, of which the second and third count, since they come after a full ramp with the drains still settling as in the oscillator (doc/notes/model-switching-history.md). It gives the frequency at any input, INL over the seven points and 31 points 20 mV apart, the supply sensitivity, the counts per window and, from `.noise` runs of the tail current and of the capacitor voltage at its fold, an estimate of the period jitter and of the count noise. That noise is only an estimate: ngspice has no periodic noise analysis and its devices make no noise in transient. `python3 -m model.bench` is the model bench; it also simulates the whole vco at 0.7, 1.0 and 1.3 V with the midscale bench's deck and prints the model's error against each (model_low_agreement, model_agreement and model_high_agreement, each at most 3%). tests/test_model.py checks the model's arithmetic on known answers and its refusal of missing or garbled block results.

The logic bench (benches/logic/) runs conv_ctrl in Icarus with the oscillator at the model's frequencies for 0.7, 1.0 and 1.3 V at tt, and checks COUNT against the frequency times the window in 85 cases: the three windows at three inputs, saturation at 4095, a dead oscillator and one that stops or slows inside the window, slow oscillators, TM and WSEL changed inside the window and after DONE with a slow or stalled clock, EN glitches, and TP in and out of test mode. Twenty of them load trim codes: the gain at 0 and test mode give the raw count, the three windows at three inputs and two worked answers give the expected millivolts, a negative offset, results held at 0 and 4095, a raw 0 and 4095 passed through, and codes changed inside the window, where COUNT must use the codes latched at its opening. A trimmed DONE may come at most 5 us after an untrimmed one. Twenty-four cases run the continuous mode. At a rate that leaves 0.3 of a cycle in each 16 us window, 20 back-to-back windows at eight start phases keep the running sum of counts within one count of the oscillator's edges at every window, while 16 single conversions at the same rate repeat one fixed count at each phase. Other cases run past 4096 periods and through an over-range window, trim every count, stop the oscillator, change CONT, TM, WSEL and EN inside a window, and poll COUNT and SEQ as a host would, once a window and too slowly. In every CONT case COUNT must never change without a step of SEQ. Sixteen cases run the temperature channel: a raw count with trim codes loaded, with TM high, back to back with CONT, TSEL raised and lowered inside a window, after DONE, with EN low and inside the wake wait, and the wait itself, 5.0 us longer with TSEL high after EN and after a restart. A separate test checks every output, SEQ included, for unknown bits after reset. A failing case is printed as a miss and counted in logic_bench.

The flow (flow/run.py, flow/config.mk, flow/constraint.sdc) takes conv_ctrl through the kit's stock OpenROAD flow on sky130_fd_sc_hd with REFCLK at 250 ns and CLKOSC at 20 ns (30% over the 38.6 MHz that the oscillator reaches at ff_hot), the two clocks asynchronous, and times the routed design at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. Both corners are timed on one nominal parasitic extraction. `make flow` runs it outside CI; the picture below is of the routed conv_ctrl with the trim, the continuous mode and TSEL (1259 cells, 173.7 x 173.7 um), drawn by `python3 tools/layout_png.py` from the 6_final.gds of the flow bench in the CI run named above. The trim's shift-and-add multiply took the logic from 299 to 792 cells, where a one-cycle multiply had taken it to 1374, the continuous mode's 14-bit counter, its sample and the last sample, their synchronisers and the subtraction took it to 1235, and TSEL's synchroniser and longer wake wait to 1259.

![conv_ctrl routed](doc/img/conv_ctrl_layout.png)

The trim bench (benches/trim/) takes the vco's frequencies from short transients of the transistors: in test mode at the trim points, 0.780 and 1.230 V, at the corner's own temperature and supply and at the tester's 27 C and 1.8 V, and in normal mode at the seven inputs. conv_ctrl then counts and corrects them in Icarus, every conversion at eight start phases of the oscillator against REFCLK. The codes come from tools/trim.py, the one place that holds the tester's arithmetic, for every pairing of the N_A and N_B values seen over the phases, and the worst error is kept. It prints the trimmed error at 64 and 16 us for a trim at the corner's own conditions (rows trimmed_error and trimmed_error_16us), the error of the tester's 27 C trim read at the corner (trim_drift_mv, held to no row and listed in signoff/pending), the error after a one-point update of the offset at 1.000 V (field_error_mv), and the count of trimmed COUNTs that differ from tools/trim.py's reading of the same raw count (row trim_arithmetic). Two more runs read the temperature channel, at the corner and at the tester's conditions: EN is high from the start, so ptat begins at its operating point, while VIN sits at 0 V and TSEL rises at 20 ns. A channel that never takes over leaves the oscillator stopped, and the bench fails. conv_ctrl counts both at 64 us with the tester's codes loaded, and the bench prints N_T, N_T0, VPTAT and, away from 27 C, the counts per kelvin; a COUNT that differs from the raw count counts in trim_arithmetic. The trim points were chosen from the transfer runs at the corners and crossings (doc/notes/trim-points.md).

The model's curves, counts per window at the three corners and the jitter estimate, are in doc/datasheet.md with the tester procedure and the trim.

## Layout

The drawn core is one cell, core, that holds osc_core, tail_mirror and shaper and the wires between them inside a p+ guard ring on VSS. Each block is drawn by its own short Magic script in layout/ with the kit's device generators and carries its own taps, so it passes DRC and LVS alone. `make layout` builds the GDS into build/layout and the extracted netlists into build/extracted.

![core layout](doc/img/core_layout.png)

The tail mirror's twelve W=5 L=2 units sit in two rows, D A B B A D over D B A A B D (diode, tail 1, tail 2), with a dummy on its own diffusion at each row end and every dummy terminal on VSS. In osc_core the pair devices are mirror images side by side, and each clamp sits in its own p-well, tied to its source, inside one deep n-well on VDDA. The two MIM halves have swapped plates, so S1 and S2 see the same bottom-plate load, and no other metal 3 or 4 runs over them. D1 and D2 run 1.0 um apart to the shaper, and every port is labelled on a wire of the core's top cell. The picture is drawn by `python3 tools/layout_png.py build/layout/core.gds doc/img/core_layout.png`.

Magic extracts each clamp's p-well to deep n-well junction at a third of the kit's pw2dn value, so layout/well_junction.py adds the rest to Magic's netlist of the core: 25.99 fF at D1 and at D2 (55.66 um2 and 30.42 um per well, tt, zero bias). That netlist is the core that every converter bench simulates. Signoff reads each capacitor as a number, so the tt value stands at every corner, while the kit moves cj by about 21% at ss and ff. Magic also puts about 50 fF across the timing capacitor, most likely the plate overlap counted twice. It stays in the netlist, which costs about 4.5% of frequency everywhere (doc/notes/core-extracted-timing-cap.md).

`signoff run signoff/core.toml` checks DRC in both decks, LVS and extraction of the three blocks and the core, and holds two rows of its own on the core alone: its area (core_area, at most 7500 um2) and its settling from EN with 30 uA into NB (core_settle, at most 500 ns, benches/core.sp). The settle row is there because signoff's spec check of an analog configuration needs at least one row that a bench measures.

The input mux and the V-I converter are drawn too, each by its own script with its own taps. The V-I converter's PMOS mirror and its self-cascodes are cut into units of seven and eight 5 um fingers, placed in two rows as D A B B A D over D B A A B D (A the input side, MP1 with MC1, B the output side, MP2 with MC2, D a dummy unit with every terminal on VDDA), in one n-well with its own tap ring and the power switch beside it. MN1 has a dummy finger on its own diffusion at each end, with every dummy terminal on VSS. R1 is eight segments of 12.68 um in series with a dummy segment at each side, and the schematic draws the same eight instances, because each segment carries its own heads and LVS compares only the summed length (doc/notes/vi_converter-r1-segments.md). The cell is 127.2 x 34.2 um.

![vi_converter layout](doc/img/vi_converter_layout.png)

In the input mux the VIN and VFORCE transmission gates are mirror images on either side of VG, so both paths load VG alike, with the VPTAT gate on the centre line between them, the power-down clamp beside it, and the TM, TSEL and EN logic in seven groups of shared diffusion in the rows below (doc/notes/input_mux-three-gates.md). The cell is still 12.2 x 17.9 um.

![input_mux layout](doc/img/input_mux_layout.png)

Magic keeps every finger and every dummy as its own device, so the extracted V-I converter has 208 transistors where the schematic has 12. layout/well_junction.py folds the fingers of each device into one nf instance with the summed W and junction areas and drops the shorted dummies, keeping Magic's capacitors, and these folded netlists are what the converter's benches simulate (doc/notes/extracted-fingers-folded.md). `signoff run signoff/frontend.toml` checks DRC, LVS and extraction of the two leaves, and holds five rows of its own on Magic's netlists of each block alone: the mux's path differences (mux_path_difference and mux_ptat_path_difference, at most 0.5 mV each, the trim budget's share for the test-mode path against the normal path, and the same for the VPTAT path), the V-I converter's current ratio between 1.3 and 0.7 V input (vi_current_ratio, at least 2.75, the plan's figure before the oscillator's delay compresses it), and the two areas.

## Crossings and mismatch

`make crossings` runs the input_mux, vi_converter, shaper and osc_core block benches and the whole-circuit transfer and startup benches at ss_cold and eight crossings (slow and cold at 1.98 V, fast and hot at 1.62 V, fast devices with high passives, slow devices with low passives, and sf and fs at -20 and 85 C), with every analog leaf drawn and extracted. It writes doc/crossings.md. In its run of 2026-12-25 on the fully drawn chain, before ptat and the mux's third gate, every row held at every crossing; it was not run again after them. The least margins there were f_ratio 2.633 (fast devices with high passives) and 2.642 (sf, 85 C), INL 2.29% (fast and hot at 1.62 V), input Vds 304 mV (slow devices with low passives) and settle 210 ns (ss_cold), and the V-I converter's current ratio was at least 3.17.

`make wake-mismatch` runs the startup and restart benches over 30 fixed-seed mismatch samples at ss_cold and ff_hot with every leaf extracted. In its run of 2026-12-25, before the temperature channel, on the fully drawn chain the worst settle from EN was 214.7 ns (ss_cold, 205.0 to 214.7 ns, ff_hot 109.2 to 116.5 ns), the worst restart_settle 380.9 ns (ss_cold, 365.6 to 380.9 ns, ff_hot 134.8 to 139.6 ns), and the highest node over VDDA 55.6 mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six analog leaves |
| spice/ | the hand-written upper levels, core, vco and converter |
| layout/ | the Magic scripts of the five drawn leaves and the core (ptat is not drawn yet), and the script that folds the extracted fingers and adds the clamp wells' junction |
| rtl/ | conv_ctrl and its build rules |
| model/ | the Python model and its bench |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| benches/ | the sign-off benches; benches/blocks/ has the block benches, benches/crossings/ the crossings, benches/logic/ the Icarus logic bench, benches/trim/ the trim bench |
| measure/ | measurements on waveforms and the benches' post-processing |
| tests/ | pytest tests of the measurements and the model; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | the locked limits, the three configurations (converter, core and frontend) and the pending list |
| doc/ | the datasheet, the design review table, the crossings report, design notes and plots |
| tools/ | `make convert`, `make crossings`, the tester's trim arithmetic (trim.py) and the trim-point study (trim_points.py), the plots, the datasheet table and the layout pictures |

## References

The oscillator follows "A voltage-controlled oscillator with 12 MOS transistors" (section 1, the current-controlled oscillator and its f = I/(4 C VT) relation), and its shaper and V-I converter take ideas from sections 2 and 4 of the same paper. Counting and resolution follow "Integrated Analog Electronics: tutorials and lab work", section 7. Both documents are in French; the titles are given in translation.
