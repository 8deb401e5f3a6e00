# seafoam-count

seafoam-count is a voltage-to-count converter for a duty-cycled sensor hub on SKY130. When EN rises it wakes, turns a sensor voltage of 0.7 to 1.3 V into a frequency, counts that frequency over a window of 16, 32 or 64 us timed by a 4 MHz reference clock, reports a 12-bit count with DONE, and sleeps again when EN falls. The oscillator stores its first half-cycle as charge on its timing capacitor while it is powered down, so it runs settled from its first period, about 100 ns after EN. A test mode takes the input from a force pin and brings the oscillator divided by 16 out on TP.

```
 VIN ---10k--+                                                                       
             [input_mux]--VG--[vi_converter]--NB--[tail_mirror]==S1,S2==[osc_core]--D1,D2--[shaper]--CLKOSC--+
 VFORCE --1k-+    EN, TM                                             (MIM timing cap)                          |
                  analog blocks on VDDA                                                                         |
 REFCLK, EN, TM, WSEL[1:0] ------------------------------------------> [conv_ctrl] <--------------------------+
                                                        COUNT[11:0], DONE, TP on VDDD
```

## Results

The figures below come from the schematic (no block is drawn yet), from the CI run of `signoff run signoff/converter.toml` on 2026-12-25 (its build/signoff/converter/spec/values.csv). Corners: tt is 1.8 V and 27 C; ss_cold is slow process, 1.62 V, -20 C with high resistors and capacitors; ff_hot is fast process, 1.98 V, 85 C with low resistors and capacitors. Rows that the specification states at the typical corner run at tt only.

| Row | Limit | tt | ss_cold | ff_hot | Source and bench |
|---|---|---|---|---|---|
| f_high (1.3 V input) | at least 16 MHz | 27.9 | 19.1 | 44.3 | schematic, transfer |
| f_ratio (1.3 V over 0.7 V) | at least 2.5 | 2.88 | 3.22 | 2.73 | schematic, transfer |
| linearity (seven points) | at most 3% of span | 1.27 | 0.46 | 2.76 | schematic, transfer |
| input_headroom (input Vds at 1.3 V) | at least 150 mV | 562 | 260 | 876 | schematic, transfer |
| settle (1% of final period, from EN) | at most 500 ns | 83.1 | 112 | 103 | schematic, startup |
| supply_shift (1.62 to 1.98 V) | at most 4% | 1.16 | 1.61 | 0.72 | schematic, supply |
| active_current (1.3 V input) | at most 450 uA | 222 | | | schematic, power |
| powerdown_current | at most 1 uA | 0.0008 | 0.00007 | 0.119 | schematic, power |
| test_pin (16 f(TP) against f(CLKOSC)) | at most 0.5% | 0.0015 | | | schematic, testmode |
| conversion_typical, conversion (COUNT error) | at most 2 LSB | 0.68 | 0.60 | 0.39 | schematic, conversion |
| count_rises (smallest COUNT step) | at least 1 LSB | 139 | 103 | 204 | schematic, conversion |
| window_after_settle | at least 0 ns | 895 | 1160 | 898 | schematic, conversion |
| model_agreement | at most 3% | not built | not built | not built | model |
| logic_bench, logic_reset | 0 failures, 0 unknowns | not built | | | Icarus |
| flow_violations and slacks | 0, and no negative slack | not built | | | OpenROAD |
| mismatch_spread (stretch) | 3 sigma within 5% | 3.4% (30 samples) | | | schematic, midscale |
| resolution (stretch) | at least 9 bits | not built | | | model |
| wake_overshoot (project row) | at most 100 mV | 61.7 | 57.8 | 67.8 | schematic, startup |
| restart_settle (project row) | at most 500 ns | 100 | 152 | 53.3 | schematic, restart |

The conversion bench reads these counts for 16 us windows (schematic, same run):

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.7 V | 156 | 95 | 260 |
| 1.0 V | 295 | 198 | 464 |
| 1.3 V | 447 | 305 | 710 |

The binding rows for frequency and settling are meant for the extracted core. Until the core is drawn they are judged on the schematic. Everything still open, the layout among it, is listed in signoff/pending, which CI prints. CI took 392 s of wall time on an 8-core machine in its last run, most of it in the simulations, which signoff runs side by side.

## Getting started

Two commands run the main job and the tests on a fresh machine with the tools below:

```
make convert VIN=1.0      # netlists the leaves, builds the logic, simulates one 16 us conversion at tt, prints COUNT and DONE
make test                 # the measurement tests (pytest)
```

At tt `make convert VIN=1.0` prints COUNT = 295 and DONE = 1, the count that the conversion bench reads at 1.0 V. `make convert` also takes `WSEL=01` or `WSEL=10` for the 32 and 64 us windows. It needs numpy, scipy, pytest and matplotlib (`pip install -r requirements.txt`), ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT` (default /opt/pdk).

The project is signed off by `signoff`, a tool the project needs but does not contain. `signoff run signoff/converter.toml` runs every bench at every corner and holds each figure to the specification; only a last line of SIGNOFF PASS is signed off. Until every part is built it ends in SIGNOFF OPEN, which means that everything that failed is on the pending list. While designing, one bench runs at one corner with `signoff sim signoff/converter.toml BENCH --corner tt`, and the block benches with `signoff sim benches/blocks/blocks.toml BENCH --corner tt`.

CI (`.ci/run`) installs the packages, runs `make all`, `make test`, then `signoff run` on each configuration in signoff/, prints signoff/pending and its own wall time.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | conversion control and outputs, equal to VDDA in every bench |
| VSS | ground | 0 V | common ground |
| VIN | analog in | 0.7 to 1.3 V from 10 kohm | sensor voltage |
| VFORCE | analog in | 0.7 to 1.3 V from 1 kohm | tester force pin, used when TM is high |
| REFCLK | digital in | 4 MHz | window time base |
| EN | digital in | | high wakes the analog and starts a conversion, low is power-down and reset |
| TM | digital in | | test mode |
| WSEL[1:0] | digital in | 00: 16 us, 01: 32 us, 1x: 64 us | window length |
| COUNT[11:0] | digital out | 20 fF | count of the last window, saturates at 4095, 0 in power-down and after a timeout |
| DONE | digital out | 20 fF | COUNT is valid |
| TP | digital out | 1 pF | CLKOSC divided by 16 when TM is high, low otherwise |

## How it works

The input mux passes VIN (or VFORCE in test mode) to VG through transmission gates, and holds VG at VSS in power-down. The V-I converter sets I = (VG - VGS)/R with a long nfet_01v8_lvt input device over a 12.6 kohm res_high_po resistor, and a self-cascoded pfet_01v8_lvt mirror delivers I to NB, the diode of the tail mirror. The tail mirror copies I into both tails of the oscillator, from about 15 uA at 0.7 V to 50 uA at 1.3 V (tt).

The oscillator is a source-coupled NMOS pair with a 1.1 pF cap_mim_m3_1 between its sources. Each drain is pulled up by a 41 kohm resistor and clamped by a diode-connected nfet_01v8_lvt whose body sits on its source, so the swing is one lvt VGS, about 0.55 V, with no body effect. Each half period the tails move the capacitor by twice the swing, so f = I/(4 C dV). The pair runs deeper in weak inversion than the clamps, so the balanced state, with both sides conducting, is unstable (loop gain 1.5 to 2.9 over the three corners, from benches/blocks/osc_sizing.sp with the schematic's devices and ideal tails).

In power-down side 1 of the core (S1 and D1) is held at VDDA and side 2 (S2 and D2) at VSS, so the capacitor stores VDDA and no device conducts. When EN rises, side 2 is lifted by its pair device while S1 and D1 stay held, and a delayed enable releases them about 40 ns later. The tails then discharge S1, and that ramp is the first half-cycle. The startup plot shows it:

![wake-up](doc/img/startup.png)

The shaper compares D1 and D2 with a small NMOS pair whose tail is a quarter of the oscillator's, so it switches at the crossing of the drains, and a skewed inverter and a buffer give CLKOSC at full logic levels.

The conversion control (rtl/conv_ctrl.sv) synchronises EN, TM and WSEL, waits 8 oscillator cycles for a ready flag, opens the window at the later of that flag and three REFCLK cycles, gates a saturating 12-bit counter in the oscillator domain, and copies the count into COUNT once the gate has come back low. Timeouts give DONE with COUNT at 0 when the oscillator does not answer. In ngspice the logic runs through d_cosim with Icarus, behind a sky130_fd_sc_hd__clkbuf_1 in transistors that loads the shaper as the logic's first gate does.

![transfer](doc/img/transfer.png)

The two plots are drawn by `python3 tools/plot.py build/signoff/converter/spec doc/img` from the transfer and startup runs of the CI run named above (schematic).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five analog leaves |
| spice/ | the hand-written upper levels, vco and converter |
| rtl/ | conv_ctrl and its build rules |
| benches/ | the sign-off benches; benches/blocks/ has the block benches |
| measure/ | measurements on waveforms and the benches' post-processing |
| tests/ | pytest tests of the measurements; tests/cases/ holds their inputs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review table, design notes and plots |
| tools/ | `make convert` and the plots |

## References

The oscillator follows "A voltage-controlled oscillator with 12 MOS transistors" (section 1, the current-controlled oscillator and its f = I/(4 C VT) relation), and its shaper and V-I converter take ideas from sections 2 and 4 of the same paper. Counting and resolution follow "Integrated Analog Electronics: tutorials and lab work", section 7. Both documents are in French; the titles are given in translation.
