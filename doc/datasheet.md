# seafoam-count voltage-to-count converter

seafoam-count turns a sensor voltage of 0.7 to 1.3 V into a 12-bit count on SKY130. When EN rises, the analog chain wakes from zero current and its oscillator settles within 500 ns. The conversion control counts the oscillator over a window of 16, 32 or 64 us timed by a 4 MHz reference clock, then raises DONE with the count. When EN falls, everything returns to power-down, where the analog chain draws a few nA at typical. The count rises with the input, about 270 counts over the input range for a 16 us window at typical. A test mode takes the input from a force pin and brings the oscillator divided by 16 out on TP, so that a tester can check the oscillator and the counter separately. With trim codes found at the part's own temperature and supply (Field retrim), COUNT reads the input in millivolts within 3% of the input span at each corner; a part trimmed only on the tester, at 27 C and 1.8 V, reads up to 67 mV low at ss_cold and up to 110 mV high at ff_hot (Trimmed accuracy). In continuous mode (CONT high) the windows follow one another with no gap and the oscillator's phase is carried from one to the next, so the mean of N counts resolves 1/N of a count. With TSEL high the converter reads its own temperature: an on-die PTAT voltage takes the place of VIN, and COUNT is its raw count.

The IP contains an input mux, a source-degenerated V-I converter, a tail mirror, a source-coupled NMOS relaxation oscillator with a MIM timing capacitor, a shaper, a PTAT voltage generator (ptat) for the temperature channel, and the conversion control in SystemVerilog. Every analog block but ptat is drawn: the oscillator, its tail mirror and the shaper as one cell, the core (6905 um2), and beside it the input mux (218 um2, with its three gates) and the V-I converter (4350 um2). Every transistor figure below comes from their extracted netlists, with ptat from its schematic.

## Pins

| Pin | Direction | Range or load | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | conversion control and outputs |
| VSS | ground | 0 V | common ground and substrate |
| VIN | analog in | 0.7 to 1.3 V from up to 10 kohm | sensor voltage |
| VFORCE | analog in | 0.7 to 1.3 V from up to 1 kohm | force pin, used when TM is high |
| REFCLK | digital in | 4 MHz, 50% duty | window time base |
| EN | digital in | | high wakes the IP and starts a conversion, low is power-down and reset; must be low while VDDD comes up, because conv_ctrl has no power-on reset |
| TM | digital in | | test mode |
| WSEL[1:0] | digital in | | window: 00 is 16 us, 01 is 32 us, 10 and 11 are 64 us |
| TRIM_GAIN[15:0] | digital in, static | | trim gain in mV per 64 us count, 2^-16 mV a step, unsigned; 0 leaves COUNT raw |
| TRIM_OFFSET[11:0] | digital in, static | | trim offset in mV, two's complement |
| CONT | digital in, static | | back-to-back windows with the oscillator's phase carried; ignored when TM is high |
| TSEL | digital in, static | | converts the on-die temperature voltage VPTAT in place of VIN or VFORCE (over TM); COUNT is the raw count |
| COUNT[11:0] | digital out | 20 fF | count of the last window, or the input in mV when trimmed; saturates at 4095, 0 in power-down and after a timeout |
| DONE | digital out | 20 fF | COUNT is valid |
| SEQ[1:0] | digital out | 20 fF | number of COUNTs written since EN rose, modulo 4 |
| TP | digital out | 1 pF | oscillator divided by 16 when TM is high, low otherwise |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD (equal) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| VIN, VFORCE | 0.7 | | 1.3 | V |
| VIN source resistance | | 10 | | kohm |
| REFCLK frequency | | 4 | | MHz |

Every figure below was simulated at three corners: tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, 1.62 V, -20 C, high resistors and capacitors) and ff_hot (fast devices, 1.98 V, 85 C, low resistors and capacitors).

## Conversion

A conversion starts when EN rises. The conversion control waits for 8 oscillator cycles and at least 3 REFCLK cycles, so that no window opens before the oscillator has settled, then opens the window for 64, 128 or 256 REFCLK cycles. The window gates a 12-bit counter in the oscillator's clock domain. Once the gate has come back to the REFCLK domain low, the count is copied into COUNT and DONE rises. COUNT and DONE hold until EN falls or TM, WSEL, CONT or TSEL changes. EN low is conv_ctrl's only reset, so a part powered up with EN high can hold DONE high with a meaningless COUNT until EN falls; the ngspice view of the converter (spice/converter.spice) resets the logic itself in its first 2 ns, so no simulation of the project shows this case.

```
            _______________________________________________________________________
EN     ____|
           |<-- about 1 us -->|<------------- 16, 32 or 64 us ------------->|
                              _____________________________________________
window _______________________|                                             |______________
                  (oscillator settled, 8 cycles seen)                        |<-about 1 us->|
                                                                        (about 4.5 us trimmed)
                                                                                             ______
DONE   _____________________________________________________________________________________|
COUNT  ==== 0 ==============================================================================X= N ==
```

The count is the oscillator frequency times the window to within 2 counts (conversion rows below). COUNT is 0 with DONE high when the oscillator gave no ready flag within 32 REFCLK cycles of the wake wait, or its gate did not return within 16 REFCLK cycles of the window's end, so a host never waits for ever. A change of TM, WSEL, CONT or TSEL while EN is high lowers DONE at once and starts a fresh conversion, and a count never spans two windows. DONE rises 1.0 us after the window closes for a raw count and 4.5 us after it when the count is trimmed, or one REFCLK cycle (0.25 us) later with an oscillator below about 8 MHz, because the window's return crosses two CLKOSC flip-flops before its two REFCLK synchronisers. At ss_cold with 0.7 V at VIN (5.3 MHz) DONE came 1.25 us after the window closed (conversion bench, extracted leaves, run of 2026-12-26 outside CI, read from its waveform). conv_ctrl in Icarus with an ideal oscillator gave 1.0 or 1.25 us, by start phase, at 5.3, 6 and 7 MHz, and 1.0 us at every phase at the eight frequencies it ran from 8 to 38.5 MHz, a span that holds every input at tt and ff_hot (16 us windows, 32 start phases a frequency, a bench written for this reading and not kept in the project, run of 2026-12-26).

## Continuous mode

A single conversion clears its counter when the window opens, so a steady input converted again and again gives the same quantization error every time, and averaging N conversions gains nothing. With CONT high the windows follow one another with no gap, and a 14-bit counter in the oscillator's clock domain runs on from the first window without ever being cleared. It is sampled at each window boundary after two synchroniser flip-flops, and each COUNT is the difference of two samples, held at 4095 above that. Every oscillator period then falls in exactly one window, so the sum of N consecutive counts is the oscillator's cycles over those N windows to within one count, and the mean of N counts is within 1/N of a count of f times the window.

```
              _____________________________________________________________________________
EN       ____|
                    |<---- window 1 ---->|<---- window 2 ---->|<---- window 3 ---->|
                     ___________________________________________________________________________
window   ___________|  (first boundary about 1.5 us after EN)
                                           |<- about 1 us    |<- about 1 us       |<- about 1 us
                                            ____________________________________________________
DONE     __________________________________|
COUNT    ==== 0 ===========================X===== N1 =========X===== N2 ==========X===== N3 =====
SEQ      ==== 0 ===========================X====== 1 =========X====== 2 ==========X====== 3 =====
```

The first boundary only starts the count. After each later boundary COUNT is written once, about 1 us after it for a raw count and 3.5 us later when trimmed, and then holds for a whole window. The boundary's sample crosses two CLKOSC flip-flops and comes back through two REFCLK synchronisers, so in the same Icarus reading as above, at the same eleven frequencies with 32 start phases each, raw and trimmed, the write came 1.0 us after the boundary at 14 MHz and above, up to one REFCLK cycle later from 6 to 11.2 MHz, and up to two cycles later, 1.5 us, at 5.3 MHz (0.7 V at ss_cold). SEQ steps with every COUNT written, and DONE rises with the first and stays high. A host reads SEQ, then COUNT, then SEQ again, and reads again if SEQ changed in between. If it polls at least once a window, with its whole read inside one window, it gets every count whole and once. A slower host sees the counts it missed as a step of SEQ by more than one. In the logic bench a host that polled every 13.5 us with a read of 2.4 us got all 20 counts of 16 us windows, and one that polled every 27.1 us saw each of its 8 misses from SEQ.

CONT is latched with TM and WSEL, and a change of CONT while EN is high restarts the conversion as a change of TM or WSEL does. With TM high CONT is ignored, so the tester always gets single raw conversions of VFORCE. A loaded trim gain corrects every count as it corrects a single conversion's. If a boundary's sample does not come back within 16 REFCLK cycles (a stopped oscillator), the window reads 0 and SEQ still steps. The window after the oscillator starts again also reads 0, because its start was not sampled, and then the counts resume.

### Resolution of averaged counts

The logic bench (conv_ctrl in Icarus, CI at f81e652) counts an oscillator at 16.644 MHz, the model's frequency at 1.0 V and tt moved so that a 16 us window holds 266.30 cycles, at eight start phases against REFCLK.

| Mean of 16 counts, 16 us windows | Error against f x window |
|---|---|
| continuous mode | -0.050 to +0.012 counts |
| 16 single conversions | -0.300 to +0.700 counts, the same count every time at each phase |

A count at 16 us is about 2.2 mV at tt (the transfer bench's 1.3 V and 0.7 V counts), so the mean of 16 counts in continuous mode is within 0.12 mV of the oscillator's mean frequency, where 16 single conversions stay up to 1.6 mV off. These figures are the quantization alone, with an ideal clock. The oscillator's own noise adds to them; the model estimates 0.27 counts rms over one 64 us window at tt (Characteristics below).

### Transistor run

The continuous bench simulates the whole converter at tt with the logic in d_cosim for three back-to-back 16 us windows at 1.0 V. The counts are 264, 265 and 265, and the second and third sum to exactly the 530 CLKOSC cycles counted over the same two windows (row continuous_sum, 0 counts against at most 1). Each COUNT came 1.0 us after its boundary (continuous bench, extracted leaves, CI at f81e652). The bench costs about 3 minutes of CPU, so it runs at tt only, and the checks over 16 or more windows at eight start phases are the logic bench's.

### Energy per count

The analog chain draws 214 uA from VDDA at 1.3 V input and tt (power bench, CI at f81e652), the most over the input range, of which ptat takes about 7 uA. In continuous mode each 16 us count therefore costs 1.8 V x 214 uA x 16 us = 6.2 nJ, and a 64 us count 24.6 nJ. A single 16 us conversion keeps EN high for about 18 us (at tt the window opens about 1.0 us after EN, and DONE follows its close by about 1 us), 6.9 nJ. A 64 us temperature conversion keeps EN high for about 71 us, 27 nJ. The conversion control's VDDD energy is not in these figures, because the logic runs in d_cosim without supply current.

## Trim

The raw count of one input spreads by about ±40% over process and temperature: at 1.0 V a 16 us count is 180 at ss_cold, 264 at tt and 406 at ff_hot (conversion bench, CI at f81e652). The trim maps each part's count onto its input in millivolts with two codes, which the tester finds from two test-mode conversions and the host keeps in its trim register.

With TRIM_GAIN not 0 and TM low, conv_ctrl corrects the count N of a 16, 32 or 64 us window before DONE rises:

```
COUNT = TRIM_OFFSET + ((TRIM_GAIN x N64 + 2^15) >> 16),   N64 = 4N, 2N or N
```

The offset is sign-extended and added after the shift, and the result is held to 0..4095. A raw count of 0 (timeout) or 4095 (over range) passes unchanged, so the host can still tell them apart. conv_ctrl latches both codes when the window opens, so the host must change them only while EN is low. The product is formed by shift and add, one bit per REFCLK cycle, which is why a trimmed DONE comes 3.5 us later. tools/trim.py holds the same arithmetic for the tester and the host, and `python3 tools/trim.py read RAW WINDOW_US TRIM_GAIN TRIM_OFFSET` applies it to a count. For example, the tt part of the trim bench in the CI run at 4ba51eb had TRIM_GAIN = 36726 (0.5604 mV a count) and TRIM_OFFSET = 401, so a 64 us count of 1059 read 401 + 593 = 994 mV.

The trim points are fixed at V_A = 0.780 V and V_B = 1.230 V for every part. That pair leaves the least bow of the transfer curve against the trim line over the three corners and the eight crossings, at most 13.0 mV (doc/notes/trim-points.md).

### Trimmed accuracy

The trim bench takes the oscillator's frequencies from the transistors (every analog leaf extracted) and counts and corrects them with conv_ctrl in Icarus, every conversion at eight start phases of the oscillator against REFCLK, with the worst kept. Each figure below is the worst error |COUNT - VIN| over the seven inputs 0.7 to 1.3 V (CI at f81e652, named under Characteristics).

| Trim | tt | ss_cold | ff_hot |
|---|---|---|---|
| trimmed at the corner's own temperature and supply, 64 us (row trimmed_error) | 7 mV, 1.17% | 11 mV, 1.83% | 13 mV, 2.17% |
| the same codes, 16 us (row trimmed_error_16us) | 8 mV, 1.33% | 13 mV, 2.17% | 14 mV, 2.33% |
| trimmed on the tester at 27 C and 1.8 V, read at the corner (trim_drift_mv) | 7 mV | 67 mV | 110 mV |
| the tester's trim, then a one-point update of the offset at the corner (field_error_mv) | 12 mV | 23 mV | 47 mV |

The first two rows are the accuracy of the trim itself, for a part trimmed where it is used, and so of the field retrim below. What is left is mostly the bow of the transfer curve against the trim line, which is largest at ff_hot (doc/notes/trim-points.md).

A part trimmed only on the tester drifts with temperature. The input device's VGS falls by about 1.5 mV/K and the clamp swing with it, so the count at one input rises with temperature: at ss_cold (-20 C, 1.62 V) the tester's codes read up to 67 mV low, and at ff_hot (85 C, 1.98 V) up to 110 mV high, 3.7 and 6.1 times the 18 mV goal. No row holds this figure, and it stands unmet in signoff/pending.

### Field retrim

A host that can put two known voltages on VFORCE takes the drift out by repeating the tester's two test-mode conversions where the part is used, at its own temperature and supply. This cancels the offset, the gain and their drift together.

1. With EN low, set TM high and WSEL = 10 (64 us). Drive VFORCE with 0.780 V through at most 1 kohm, raise EN, wait for DONE, read COUNT as N_A and lower EN. In test mode COUNT is the raw count, whatever codes are loaded.
2. Do the same with 1.230 V on VFORCE for N_B.
3. Work out the codes with the tester's arithmetic (step 12 of the tester procedure). `python3 tools/trim.py field N_A N_B` does this and checks the counts and codes against the field ranges: N_A 390 to 1190, N_B 925 to 2480, 0.34 to 0.84 mV a count and 310 to 510 mV. These are the trim bench's figures at the three corners' own temperatures and supplies, widened as the tester's are. The tester's ranges would refuse a good part at -20 C or 85 C. A count of 0 or 4095, or N_B not above N_A, points to a broken part or a wrong VFORCE, and the host keeps its old codes.
4. With EN low, load the new codes, set TM low and convert as usual.

The retrim holds for as long as the temperature and supply stay where it was done. Its accuracy is that of the trimmed_error rows in the table above, which trim each corner at its own conditions: at most 7, 11 and 13 mV at tt, ss_cold and ff_hot with 64 us windows, against 7, 67 and 110 mV for a part trimmed only on the tester (trim bench, CI at f81e652).

The one-point update takes one test-mode conversion of 1.000 V on VFORCE (64 us) and moves TRIM_OFFSET so that it reads 1000 mV (`field_offset` in tools/trim.py). It takes out most of the offset's drift, but it keeps the gain of 27 C, which was 6.6% off at ff_hot in the CI run at 4ba51eb, and it shifts the whole line by the trim line's own bow at 1.0 V (-5 to -13 mV), which then shows at both ends. At tt, where nothing drifted, it turns 7 mV into 12 mV, so it is worth doing only where a two-point retrim cannot be done.

## Temperature channel

With TSEL high the converter counts an on-die voltage that rises with temperature, VPTAT, in place of VIN. ptat makes it from the difference of two base-emitter voltages. Two banks of vertical PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40), one unit and eight in parallel, carry equal currents from a PMOS mirror, and a forcing amplifier holds the unit's emitter and the top of R1, in series with the bank, at one voltage. That puts kT/q ln 8 across R1. A third leg of the mirror drives R2 = 17 R1, and a unity-gain buffer copies the top of R2 onto VPTAT, which the input mux passes to VG:

```
VPTAT = (R2/R1) (kT/q ln 8 + Vos)
```

Vos is the forcing amplifier's offset, multiplied by 17 here. The resistor and bank ratios set VPTAT, not the absolute value of any part, so it is about 0.95 V at 27 C on every process and rises by about 2.9 mV/K. ptat runs whenever EN is high and draws 5.6 to 8.9 uA of VDDA, which the active-current figures include. With EN low its mirror is off, its emitters and VPTAT are held at VSS, and it draws a few nA. A MOS capacitor from the mirror gate to the inverted EN kicks the loop at each wake, and a start node pulls the mirror gate down until VPTAT is half way up, then draws nothing, so ptat never stays at zero current.

The mux gives TSEL priority over TM, so TP still shows the oscillator in test mode. conv_ctrl treats TSEL as it treats TM: it is latched with the mode, a change while EN is high restarts the conversion, and COUNT is the raw count whatever trim codes are loaded. With TSEL high the wake wait is 20 REFCLK cycles (5 us) longer, so the window opens at least 6.0 us after EN, by which time VG has settled through ptat's start-up. CONT works with TSEL as with VIN, so a host can take back-to-back temperature counts. With TM high as well, conversions are single.

| TSEL | TM | Input | COUNT | CONT |
|---|---|---|---|---|
| 0 | 0 | VIN | trimmed when TRIM_GAIN is not 0 | single or back to back |
| 0 | 1 | VFORCE | raw | ignored |
| 1 | 0 | VPTAT | raw | single or back to back |
| 1 | 1 | VPTAT | raw | ignored |

```
            ________________________________________________________________________
EN     ____|
TSEL   ====X (static)
           |<------ at least 6.0 us ------>|<------- 16, 32 or 64 us ------->|
                                            __________________________________
window ____________________________________|                                  |__________
                 (VG settled through ptat)                                    |<-about 1 us->|
                                                                                              _____
DONE   ______________________________________________________________________________________|
COUNT  ==== 0 ===============================================================================X= N_T
```

The channel's own figures (rows of signoff/converter.toml, ptat from its schematic and the other leaves extracted, CI at f81e652; the counts from the trim bench in the same run):

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VG settled within 1 mV from EN, TSEL high, worse of a wake from power-down and one after a 50 ns EN low pulse (vptat_settle) | at most 6000 ns | 3074 | 4496 | 2645 |
| the same over 30 mismatch samples at tt (vptat_settle_mismatch) | at most 6000 ns | 3031 to 3118 | | |
| VPTAT at the corner's own temperature and supply (vptat_range) | 0.75 to 1.25 V | 0.952 | 0.813 | 1.126 |
| VPTAT at -20, 27 and 85 C at the corner's process and supply (vptat_range_temperature) | 0.75 to 1.25 V | 0.813 to 1.122 | 0.813 to 1.112 | 0.816 to 1.126 |
| VPTAT at -20, 27 and 85 C over 30 samples at tt (vptat_range_mismatch) | 0.75 to 1.25 V | 0.782 to 1.142 | | |
| ptat's VDDA current (ptat_current) | at most 10 uA | 7.21 | 5.64 | 8.85 |
| VPTAT from 1.62 to 1.98 V (ptat_supply) | at most 2 mV at tt | 0.74 | (2.9) | (18) |
| N_T, 64 us count at the corner's own conditions (trim bench, no row) | | 974 | 475 | 1959 |
| N_T0, 64 us count at 27 C and 1.8 V on the corner's process (trim bench, no row) | | 974 | 729 | 1335 |

The count of VPTAT rises by 5.4 counts per kelvin between the tester's conditions and ss_cold and by 10.7 towards ff_hot (trim bench, n_t_per_k). That is VPTAT's slope, the converter's own drift in the same direction, and the supply step to each corner's own supply. One count at 64 us is then well under a tenth of a kelvin. The channel gives a count and not yet a temperature: the host's arithmetic that turns N_T and the tester's N_T0 into a temperature, and corrects a reading with it, comes with the next part of the temperature channel, and its accuracy is not stated here. The 30-sample spread of VPTAT at 27 C is about ±25 mV (0.921 to 0.972 V in ptat_startup over the samples), mostly the amplifier's offset times 17 (0.41 mV sigma), which that arithmetic takes out by working from the change since the tester.

ptat is not drawn yet, so every figure here is on its schematic. Its supply rejection is 0.74 mV at tt, but VPTAT moves 2.9 mV from 1.62 to 1.98 V at ss_cold and 18 mV at ff_hot, where its R2 leg has only about 0.5 V across its PMOS at 1.62 V and 85 C (ptat_mismatch at each corner, printed in brackets above, with no row outside tt).

![VPTAT against temperature](img/vptat.png)

## Characteristics

Every figure in this section but those whose sentence names another run comes from one CI run, `.ci/run` on 2026-12-26 in a fresh clone at commit f81e652, the temperature channel with the row vptat_range_temperature (the run named "CI at f81e652" below), through `signoff run signoff/converter.toml`. The CI run at c42e7c8 before it gave the same value for every other row. The table is generated by `python3 tools/datasheet_table.py build/signoff/converter/spec/values.csv "CI at f81e652"` from that run; it is not typed by hand. Against the CI run at 9a9d80b, before the temperature channel, every count, frequency and error of VIN is the same to the digits printed here. What moved: the active current by ptat's 7 uA (205 to 214 uA), the power-down current at tt (0.0008 to 0.024 uA, measured 1 us after EN falls while the chain with ptat still settles, 4 nA after 6 us in a longer run of the same deck outside CI), the test pin's error (0.00006 to 0.00053%), the mismatch spread (0.0107 to 0.0102) and the model's agreement in the third digit, and the flow's slack, since the logic changed.

Sources: **extracted leaves** means a transistor-level ngspice run in which every drawn analog leaf is the layout as extracted by Magic, with each device's fingers folded into one instance (layout/well_junction.py): input_mux, vi_converter, and the core (osc_core, tail_mirror and shaper with their wiring) with the clamp wells' junction added. ptat is not drawn yet and is simulated from its schematic wherever the vco runs. **ptat schematic** marks the benches of the channel itself. Only the logic's first gate (a sky130_fd_sc_hd__clkbuf_1) is simulated from the kit's SPICE netlist, which is why signoff's own table calls these rows "met on the schematic". **model** means the Python model in model/, built from block simulations of the same netlists at the same corner. **RTL** means conv_ctrl in Icarus. **extracted leaves and RTL** means the trim bench: frequencies from transistor runs as for the extracted leaves, counted and corrected by conv_ctrl in Icarus. **routed logic** means conv_ctrl after the stock OpenROAD flow, timed at the Liberty corners ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate. Min and Max are over the three corners; a row that the specification states at the typical corner says "tt only", and a bench that runs once with no corners says "one run".

| Row | Limit | Unit | Min | Typical (tt) | Max | Source | Bench, run |
|---|---|---|---|---|---|---|---|
| f_high | at least 16 | MHz | 17.54 | 25.2 | 38.52 | extracted leaves | transfer, CI at f81e652 |
| f_ratio | at least 2.5 |  | 2.746 | 2.964 | 3.299 | extracted leaves | transfer, CI at f81e652 |
| linearity | at most 3 | % of span | 1.134 | 1.134 | 2.295 | extracted leaves | transfer, CI at f81e652 |
| input_headroom | at least 150 | mV | 307.7 | 619.8 | 945.7 | extracted leaves | transfer, CI at f81e652 |
| settle | at most 500 | ns | 112.8 | 150.4 | 210.3 | extracted leaves | startup, CI at f81e652 |
| supply_shift | at most 4 | % | 0.9732 | 1.296 | 1.731 | extracted leaves | supply, CI at f81e652 |
| active_current | at most 450 | uA |  | 213.7 (tt only) |  | extracted leaves | power, CI at f81e652 |
| powerdown_current | at most 1 | uA | 0.02126 | 0.02429 | 0.1852 | extracted leaves | power, CI at f81e652 |
| test_pin | at most 0.5 | % |  | 0.00053 (tt only) |  | extracted leaves | testmode, CI at f81e652 |
| conversion_typical | at most 2 | LSB |  | 0.6429 (tt only) |  | extracted leaves | conversion, CI at f81e652 |
| conversion | at most 2 | LSB | 0.1027 | 0.6429 | 0.6429 | extracted leaves | conversion, CI at f81e652 |
| count_rises | at least 1 | LSB | 95 | 128 | 182 | extracted leaves | conversion, CI at f81e652 |
| window_after_settle | at least 0 | ns | 885.3 | 886.8 | 1096 | extracted leaves | conversion, CI at f81e652 |
| model_agreement | at most 3 | % | 0.4499 | 0.568 | 0.6566 | model | model, CI at f81e652 |
| logic_bench | at most 0 |  |  | 0 (one run) |  | RTL | logic, CI at f81e652 |
| logic_reset | at most 0 |  |  | 0 (one run) |  | RTL | logic, CI at f81e652 |
| flow_violations | at most 0 |  |  | 0 (one run) |  | routed logic | flow, CI at f81e652 |
| flow_setup_slow | at least 0 | ns |  | 12.27 (one run) |  | routed logic | flow, CI at f81e652 |
| flow_hold_slow | at least 0 | ns |  | 0.1613 (one run) |  | routed logic | flow, CI at f81e652 |
| flow_setup_fast | at least 0 | ns |  | 14.71 (one run) |  | routed logic | flow, CI at f81e652 |
| flow_hold_fast | at least 0 | ns |  | 0.1029 (one run) |  | routed logic | flow, CI at f81e652 |
| mismatch_spread (stretch) | at most 0.0166667 |  |  | 0.01019 |  | extracted leaves | midscale, CI at f81e652 |
| resolution (stretch) | at least 9 | bits | 11.1 | 11.4 | 11.72 | model | model, CI at f81e652 |
| wake_overshoot | at most 100 | mV | 46.07 | 50.79 | 54.42 | extracted leaves | startup, CI at f81e652 |
| restart_settle | at most 500 | ns | 137.6 | 242.5 | 373.9 | extracted leaves | restart, CI at f81e652 |
| model_low_agreement | at most 3 | % | 0.6604 | 0.7637 | 0.8662 | model | model, CI at f81e652 |
| model_high_agreement | at most 3 | % | 0.1247 | 0.5218 | 0.6931 | model | model, CI at f81e652 |
| trimmed_error | at most 3 | % of span | 1.167 | 1.167 | 2.167 | extracted leaves and RTL | trim, CI at f81e652 |
| trimmed_error_16us | at most 3 | % of span | 1.333 | 1.333 | 2.333 | extracted leaves and RTL | trim, CI at f81e652 |
| continuous_sum | at most 1 | counts |  | 0 (tt only) |  | extracted leaves | continuous, CI at f81e652 |
| trim_arithmetic | at most 0 |  | 0 | 0 | 0 | extracted leaves and RTL | trim, CI at f81e652 |
| vptat_settle | at most 6000 | ns | 2645 | 3074 | 4496 | ptat schematic, extracted leaves | ptat_startup, CI at f81e652 |
| vptat_settle_mismatch | at most 6000 | ns | 3031 | 30 samples at tt | 3118 | ptat schematic, extracted leaves | ptat_startup, CI at f81e652 |
| vptat_range | at least 0.75 and at most 1.25 | V | 0.8127 | 0.9523 | 1.126 | ptat schematic, extracted leaves | ptat_startup, CI at f81e652 |
| vptat_range_temperature | at least 0.75 and at most 1.25 | V | 0.8127 | 0.8129 to 1.122 | 1.126 | ptat schematic | ptat_mismatch, CI at f81e652 |
| vptat_range_mismatch | at least 0.75 and at most 1.25 | V | 0.7816 | 30 samples at tt | 1.142 | ptat schematic | ptat_mismatch, CI at f81e652 |
| ptat_current | at most 10 | uA | 5.643 | 7.206 | 8.852 | ptat schematic, extracted leaves | ptat_startup, CI at f81e652 |
| ptat_supply | at most 2 | mV |  | 0.743 (tt only) |  | ptat schematic | ptat_mismatch, CI at f81e652 |

The mismatch row is sigma over mean of the 1.0 V-input frequency over 30 fixed-seed samples at tt; its limit, 0.0167, is 5% for 3 sigma. The resolution row rests on the model's noise estimate (see Curves) and is a stretch figure.

The power bench measures powerdown_current with EN, TM and TSEL low, 1 us after EN falls. TM or TSEL held high while EN is low adds VDDA current. On the power bench's circuit at its operating point with EN low, ff_hot drew 0.161 uA with TM and TSEL low, 0.198 uA with either high and 0.235 uA with both high, alike at 0.7, 1.0 and 1.3 V, and tt drew 1.1, 1.3 and 1.6 nA (extracted leaves and ptat schematic, ngspice operating points run on 2026-12-26 outside CI). The 1 uA limit holds in every case, so a host may leave TM or TSEL high while it duty-cycles EN.

The conversion bench reads these counts for 16 us windows (extracted leaves, CI at f81e652):

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.7 V | 136 | 85 | 224 |
| 1.0 V | 264 | 180 | 406 |
| 1.3 V | 403 | 281 | 617 |

The model's own figures from the same run (model bench, printed under names that say they are the model's, not held to a limit):

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| frequency at 0.7 V, model / transistors (MHz) | 8.569 / 8.504 | 5.365 / 5.319 | 14.12 / 14.03 |
| frequency at 1.0 V, model / transistors (MHz) | 16.63 / 16.53 | 11.32 / 11.24 | 25.46 / 25.35 |
| frequency at 1.3 V, model / transistors (MHz) | 25.33 / 25.20 | 17.67 / 17.55 | 38.48 / 38.52 |
| INL over the seven points (% of span) | 1.13 | 1.23 | 2.01 |
| INL over 31 inputs 20 mV apart (% of span) | 1.32 | 1.59 | 2.37 |
| supply sensitivity, 1.62 to 1.98 V at 1.0 V (%) | 1.27 | 1.69 | 0.91 |
| COUNT over 64 us at 1.3 V | 1621 | 1130 | 2462 |
| period jitter at 1.0 V, ESTIMATE (ps rms) | 55.6 | 72.6 | 43.3 |
| count noise over 64 us, worst of 0.7, 1.0 and 1.3 V, ESTIMATE (counts rms) | 0.27 | 0.21 | 0.36 |

The transistor frequencies in this table come from the model bench's own runs of the whole vco at 0.7, 1.0 and 1.3 V, and the model holds within 0.9% of them at every corner (rows model_low_agreement, model_agreement and model_high_agreement). Its INL over the seven points is within 0.3% of the linearity row's (1.14, 1.20 and 2.30%). An earlier model took the switching delay from one switching run that started with both drains settled, while in the oscillator the drain that has just turned off is still rising when the next switching comes, so it read 9.2% low at 1.3 V at ff_hot; it now counts the second and third of three switchings (doc/notes/model-switching-history.md). The transistor rows remain the ones held to the specification; the model is for trends, for the count range, and for the noise estimate that no transient run can give.

## Curves

Each plot is drawn by `python3 tools/plot.py build/signoff/converter/spec doc/img` from the CI run named above, and its title says whether it shows the extracted leaves or the model.

![transfer](img/transfer.png)

Transfer: the oscillator frequency against VIN at the three corners, from the transfer bench (extracted leaves).

![wake-up](img/startup.png)

Wake-up at 1.0 V input, tt: the oscillator's nodes and CLKOSC from EN (startup bench, extracted leaves). The first half-cycle is the stored charge on the timing capacitor.

![supply](img/supply.png)

Supply: the shift of the 1.0 V-input frequency from its value at 1.80 V, over 1.62 to 1.98 V at each corner (supply bench, extracted leaves).

![counts](img/counts.png)

COUNT against VIN for each window at the three corners, from the model (model bench: the model's frequency at 31 inputs, 20 mV apart, times the window, floored and held at 4095). The 64 us window reaches at most 2462 at 1.3 V (ff_hot, model), and the transistors' 38.52 MHz there gives about 2465, well below the 4095 of saturation. The model sits within 0.9% of the transistors at 0.7, 1.0 and 1.3 V at every corner.

![jitter estimate](img/jitter_estimate.png)

The model's period jitter: an ESTIMATE. ngspice has no periodic noise analysis and its devices make no noise in transient, so the model takes the tail current's noise and the noise of the timing capacitor voltage at the switching point from `.noise` runs of the blocks at their operating points, and turns them into period jitter and count noise with the oscillator's equations (model/oscillator.py). The resolution row rests on the same estimate.

## Test mode and tester procedure

In test mode the input mux takes VFORCE in place of VIN, and TP carries the oscillator divided by 16. The conversion runs as in normal mode, so a tester can read the oscillator on TP and the count on COUNT from one forced input.

The procedure checks the analog chain and the counter of one die against each other with the force pin and the count against its expected range, then trims the part. It needs a supply, a 4 MHz REFCLK, a voltage source for VFORCE and a time-interval counter on TP with 1 ns or better resolution.

1. Set VDDA = VDDD = 1.80 V, REFCLK at 4 MHz, EN low, TM high, WSEL = 00 (16 us window). Leave VIN open or at any level: in test mode the input mux takes VFORCE.
2. Force VFORCE = 1.00 V through at most 1 kohm.
3. Raise EN. DONE must rise within 25 us (wake, window of 64 REFCLK periods and the count's return; a stopped oscillator also ends with DONE and COUNT 0 by its time-outs).
4. With EN and TM still high, time 16 full periods of TP from one rising edge to the 17th: f_TP = 16 / that time. TP runs at the oscillator divided by 16 for as long as TM and EN are high, so it is read after DONE without disturbing the count.
5. Read COUNT. The expected count is N = 16 x f_TP x 16 us. Pass if |COUNT - N| <= 2 + 0.005 N: 2 counts for the conversion rows (COUNT against the oscillator times the window, at most 2 LSB) and 0.5% for the test pin (16 f(TP) within 0.5% of the oscillator). A count that misses this with a sound TP points to the counter or the window; a TP that misses points to the divider.
6. Check the count's range: at 1.00 V and 16 us, COUNT must lie in 173 to 421, the lowest and highest of the three corners in the conversion bench (CI at 4ba51eb: 180 and 407) widened by three times the mismatch spread at tt (3.37% of midscale frequency, mismatch row), rounded outwards. A die outside is out of process or broken. These ranges span the three corners only; the eight crossings of doc/crossings.md were not folded into them.
7. Lower EN, set VFORCE to 0.70 V and then to 1.30 V and repeat steps 3 to 6, with the ranges 82 to 232 at 0.70 V and 271 to 639 at 1.30 V. The count must rise from 0.70 to 1.00 to 1.30 V, and COUNT(1.30 V) / COUNT(0.70 V) must be at least 2.5 (f_ratio).
8. Set WSEL = 10 at 1.00 V and repeat steps 3 to 5 with N = 16 x f_TP x 64 us, which checks the 64 us window.
9. Lower TM with EN high: DONE drops at once and a fresh conversion of VIN follows; TP must stay low from then on. Lower EN: COUNT and DONE return to 0.
10. Trim points. With EN low, set TM high and WSEL = 10 (64 us). Force VFORCE = 0.780 V, raise EN, wait for DONE, read COUNT as N_A and lower EN. Do the same at 1.230 V for N_B. In test mode COUNT is the raw count whatever the trim pins hold.
11. Reject the part if N_A or N_B is 0 (a timeout) or 4095 (over range), if N_B is not above N_A, or if N_A is outside 450 to 1030 or N_B outside 1000 to 2240.
12. Codes: G = 450 mV / (N_B - N_A) in mV per 64 us count, TRIM_GAIN = G x 65536 rounded, and TRIM_OFFSET = the mean of 780 - G' N_A and 1230 - G' N_B rounded, in mV, with G' the gain as rounded (TRIM_GAIN / 65536). Reject the part if G is outside 0.37 to 0.81 mV a count or the offset outside 350 to 460 mV. `python3 tools/trim.py codes N_A N_B` applies steps 11 and 12 and prints the codes or the reason for a rejection.
13. Screen. With EN low, load the codes, set TM low, WSEL = 10 and VIN = 1.000 V through at most 10 kohm. Raise EN and read COUNT after DONE: it must lie in 982 to 1018, the 18 mV trimmed-error limit (`python3 tools/trim.py screen COUNT`). This checks the part's bow at midscale and the correction path on silicon.
14. Store the codes in the host's trim register.

The ranges of steps 11 and 12 come from the trim bench's test-mode counts at the tester's conditions (27 C, 1.8 V) for the tt, ss and ff corners in the CI run named under Characteristics: N_A 503 to 934, N_B 1116 to 2035, 0.409 to 0.733 mV a count and 399 to 411 mV. They are widened by 10% on the counts and the gain, of which 3.37% is the three-sigma mismatch at tt (mismatch row), and by 50 mV on the offset. The crossings were not run at 27 C. At their own temperatures and supplies their counts at the trim points (N_A 442 to 1072, N_B 1045 to 2238) stay inside those of the three corners at theirs (N_A 434 to 1085, N_B 1028 to 2258), from the transfer runs behind doc/notes/trim-points.md, made outside CI.

## Pending

`signoff run signoff/converter.toml` ends in SIGNOFF PASS in the CI run named above: every row of the table is met and its six planted faults are caught, among them R1 of the V-I converter entered as ten segments in place of eight in schematic and layout, which fails f_high, and ptat's kick capacitor tied to VSS, which fails vptat_settle. `signoff run signoff/core.toml` ends in SIGNOFF PASS in the same run, with its layout fault caught. `signoff run signoff/frontend.toml`, the drawn input mux with its three gates and the V-I converter, ends in SIGNOFF PASS in the same run, with its DRC, LVS, rows and planted wiring slip. Five items stand on signoff/pending, all the project's own, which no sign-off row measures:

- **Drift after the tester's trim.** A part trimmed at 27 C and 1.8 V reads up to 67 mV low at ss_cold and 110 mV high at ff_hot (trim_drift_mv, Trimmed accuracy above), against a goal of 18 mV. A two-point retrim where the part is used meets the trimmed-error rows. The host's correction from the temperature channel is not built yet.
- **Conversion bench time.** The conversion bench took 337 to 426 s a corner in CI beside the other benches, over its budget of 4 minutes a corner. ptat, simulated in every run of the whole circuit, adds about a third to each.
- **Continuous bench time.** The three back-to-back windows took 269 s in CI at tt, over the 3 minutes that the plan gives every bench other than the conversion, model and trim benches.
- **Temperature channel's CPU.** The trim bench took 120, 148 and 160 s a corner in CI, against 69, 78 and 87 s in the CI run at a5dc568, over the plan's one minute more a corner at ss_cold and ff_hot. Its two channel runs take about 30 s of that, and ptat in the other runs the rest.
- **CI CPU time.** The whole of `.ci/run` took 80.6 core-minutes of CPU in the CI run named above (88.3 in the run at c42e7c8), the build, the tests and the flow included, over the plan's 50 core-minutes in all.

Limits of what was run, written down so that none is taken for more than it is:

- The extracted netlists carry Magic's capacitance only (no wire resistance), and the clamp wells' junction is added at its tt value at every corner.
- The crossings (doc/crossings.md) and the wake-up over mismatch (`make wake-mismatch`) run outside CI; their last figures are in the README.
- The jitter and resolution figures are estimates from `.noise` at the blocks' operating points: ngspice has no periodic noise analysis and its devices are silent in transient.
- The flow times both Liberty corners on one nominal parasitic extraction, and no Liberty view reaches 1.98 V; the 5% derate is left to cover the last 30 mV.
- The continuous mode runs on transistors at tt and 1.0 V only, for three windows. Its checks at other rates, over 16 or more windows and eight start phases, run on the RTL with an ideal clock. No simulation of the project models metastability, so a sample taken without its two synchroniser flip-flops would pass every bench (doc/design_review.rst, Review of the modes plan).
- The conversion rows are checked at 0.7, 1.0 and 1.3 V only; the counts in between come from the transfer curve and the model.
- The trim bench counts ideal clocks at the transistors' settled frequencies, so the oscillator's wake, its noise and any drift within a window are not in the trimmed figures, and the tester's ranges rest on three process corners at 27 C; the crossings were not run at 27 C.
- ptat is simulated from its schematic, with no wiring capacitance of its own. The crossings and `make wake-mismatch` were last run before it was added to the vco, and were not run again.
- The temperature channel is read on transistors at the three corners and at the tester's conditions in the trim bench, with ptat starting from its operating point there; its start-up is ptat_startup's, which carries no oscillator. Nothing turns its count into a temperature yet.
