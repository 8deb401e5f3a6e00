Design review
=============

The plan was read against the specification before any circuit was drawn, by working concrete cases through it at the worst corner. A second reading added S1 to S3, and a reading of the RTL as built added S4. Each finding below has its failing case, its severity, what the design does about it, and the bench or run in this project that covers it. Where that bench belongs to a part not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A skewed-threshold inverter on one drain trips at a pfet_01v8_lvt threshold, 0.66 V at ss_cold and 0.25 V at ff_hot, while the drain swing stays under about 0.7 V. At ss_cold it never trips and at ff_hot it trips next to VDDA.
     - breaks f_high, f_ratio, conversion, test_pin
     - The shaper is an NMOS pair on D1 and D2 with its tail mirrored from NB, so it decides at the crossing, followed by the skewed inverter. Its block bench on the extracted shaper puts the trip within 2.75 mV of the crossing and at least 172 mV inside both drain levels at ss_cold and the eight crossings of doc/crossings.md.
     - transfer and conversion at every corner; benches/blocks/shaper.sp at the crossings (`make crossings`, outside CI)
   * - R2
     - The shaper leaks in power-down: a drain at VDDA with an lvt PMOS on at ff_hot passes about 0.9 uA.
     - puts powerdown_current at risk
     - Standard-threshold switches in series with every static path of the shaper, longer than minimum where the full supply sits across them.
     - power at ff_hot
   * - R3
     - The clamp's corner shift was left out of the frequency plan. A pfet_01v8_lvt clamp spreads f by 3.9 times over corners.
     - breaks f_high at ss_cold
     - The clamp is an nfet_01v8_lvt with its body on its source (own p-well), L=1, so the swing is one lvt VGS with no body effect.
     - transfer at every corner; the model bench's model_count_64us_high at every corner (`signoff run signoff/converter.toml`, model bench)
   * - R4
     - "VGS above 0.3 V at ff_hot" ignores body effect, so a design at that edge gives f_ratio near 2.2.
     - puts f_ratio at risk
     - The input device keeps its body at VSS and runs at 518 mV of VGS at 0.7 V input at ff_hot (vi_converter block bench, W=40 since the core was drawn).
     - transfer at ff_hot
   * - R5
     - The settle budget left out the slew of a large PMOS mirror gate: 240 to 445 ns at ss_cold.
     - puts settle at risk
     - The mirror gate is 1.5 to 1.9 pF by the vi_converter block bench, under the 2 pF budget, and wakes in about 50 ns.
     - startup at every corner; outside CI, `signoff sim signoff/converter.toml startup --at vstart=0.7` settled in 257, 393 and 173 ns at tt, ss_cold and ff_hot (extracted core)
   * - R6
     - With 0 V on the timing capacitor the tails wake into the balanced state, and the first transition waits on numerical residue.
     - puts settle at risk at every corner
     - In power-down side 1 of the core (S1, D1) sits at VDDA and side 2 (S2, D2) at VSS, so C1 stores VDDA with no current anywhere. At wake S1 is held until a delayed enable (END), so the first half-cycle is the tails discharging S1.
     - startup at every corner; outside CI, `make wake-mismatch` ran startup over 30 mismatch samples at ss_cold and ff_hot and settled in 204.6 to 215.0 ns and 108.8 to 115.7 ns (extracted core)
   * - R7
     - The supply split added to exactly 4.0% with every term of one sign, and left out the input device.
     - puts supply_shift at risk
     - Tails at L=2, a self-cascoded PMOS mirror in vi_converter (about 1% across the supply), budget held as planned.
     - supply at every corner
   * - R8
     - A restart by TM or WSEL left DONE high over the old COUNT and summed two windows; TM and WSEL were not synchronised.
     - breaks the tester procedure
     - A restart drops DONE at once, takes the new mode, and waits until the gate and its first synchroniser stage both read low (two REFCLK samples skipped); a stalled oscillator ends it by time-out with COUNT 0 and DONE, never by reopening over a high gate (doc/notes/conv_ctrl-restart-over-high-gate.md). The counter clears on the rising edge of its synchronised gate. TM and WSEL pass two flip-flops.
     - logic bench in CI (row logic_bench): tm_change_mid_window_2mhz, wsel_change_mid_window_2mhz, both change_after_done cases, wsel_change_stalled_clock and wsel_change_at_open_slowed_clock; benches/blocks/conv_ctrl.sp (WSEL restart, outside CI)
   * - R9
     - The window opened on a timer alone, before a slow oscillator had settled, and a dead oscillator still got a window.
     - puts window_after_settle at risk
     - The window opens at the later of three REFCLK cycles and a ready flag after 8 oscillator cycles. A ready timeout gives DONE with COUNT at 0.
     - conversion at 0.7 V at every corner (wake_margin_ns); logic bench in CI: dead_oscillator, slow_oscillator_500khz and slow_oscillator_1500khz
   * - R10
     - The acknowledgement timeout copied a counter that was still counting.
     - minor
     - A timeout sets COUNT to 0, and COUNT is copied only once the acknowledgement reads low.
     - logic bench in CI: oscillator_stops_in_window, slowed_to_250khz_in_window and slowed_to_600khz_in_window (COUNT 0 or the window's true edges, never a running count)
   * - R11
     - The CPU line missed the conversion bench, 3.5 to 5 minutes a corner.
     - minor
     - The conversion bench has its own time limit, and CI prints its wall time.
     - .ci/run
   * - S1
     - A precharged capacitor hides a balanced state that the clamp sizing makes stable: with pair gm below the load conductance at balance, a core that starts from 0 V across C1, or whose force pin rises from 0 V with EN high, stays balanced.
     - breaks settle in the field
     - The loop gain at balance was 1.0 to 1.09 in the first sizing (doc/notes/osc_core-balance-gain.md). With the shorter loads of the drawn core (about 28 kohm) it is 1.65 to 7.7 over 15 to 60 uA at the three corners (benches/blocks/osc_sizing.sp with `--at rl=38.1`, ideal tails).
     - restart at every corner (project row restart_settle), at 0.7, 1.0 and 1.3 V
   * - S2
     - The stored state drives one plate far above VDDA at every wake: with S1 at VDDA, the lift of S2 pushes S1 towards 3 V.
     - overstress at every wake
     - The stored charge stays, and S1 and D1 are held at VDDA until the lift of side 2 is over (doc/notes/osc_core-wake-overshoot.md). On the extracted core the highest node is 46 to 55 mV above VDDA at the three corners and at most 66 mV at the crossings (doc/crossings.md).
     - startup at every corner (project row wake_overshoot, 100 mV)
   * - S3
     - Three separate layouts of osc_core, tail_mirror and shaper leave the wires between them out of every extracted run, and DRC and LVS never see the blocks together.
     - the extracted rows would not show the real core
     - One cell, core, places and wires the three blocks inside a substrate guard ring (layout/core.tcl). DRC, LVS and extraction run on it, and every bench of the converter simulates its extraction.
     - `signoff run signoff/core.toml`; every bench of `signoff run signoff/converter.toml`
   * - S4
     - EN high while VDDD rises leaves conv_ctrl in any state, FINISH among them: DONE high, COUNT meaningless.
     - wrong result until EN falls
     - No power-on reset; both Pins tables require EN low at power-up.
     - none: every bench resets the logic

Review of the layout plan
-------------------------

A reading of the layout plan against the netlisted leaves and the sign-off tool's documentation added L1 to L5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Each clamp's isolated p-well loads its drain through the p-well to deep n-well junction, about 35 fF at zero bias by the kit's pw2dn diode, while Magic extracts only 0.12 fF/um2 of overlap. The missing part never reaches sign-off, at the top of the transfer curve where linearity and f_ratio are thinnest.
     - puts linearity and f_ratio at risk
     - The p-wells are cut to the clamp diffusion plus one tap row (55.66 um2 and 30.42 um each). layout/well_junction.py adds the missing 25.99 fF at tt and zero bias to D1 and to D2 of Magic's netlist, and that netlist is the core that the converter configuration signs off. The added load made the transfer convex at ff_hot, which the shorter loads (about 28 kohm) fixed (doc/notes/osc_core-extracted-drain-load.md).
     - transfer on the extracted core at every corner in CI; `make layout` prints the added capacitance
   * - L2
     - Taps drawn only in the core cell leave each block's wells floating when it is checked alone (nwell.4, LU.2, LU.3, floating bodies in LVS).
     - breaks DRC and LVS of the three blocks
     - Each block script draws its own substrate and well taps, and layout/core.tcl adds only the outer guard ring.
     - `signoff run signoff/core.toml` (drc and lvs of each cell)
   * - L3
     - A row-end dummy that shares diffusion with NB, a finger-by-finger pair and an lvt dummy beside a held node add devices that LVS keeps.
     - breaks LVS as drawn
     - The four tail_mirror dummies sit on their own diffusion with every terminal on VSS, and LVS drops them as shorted. M1 and M2 are mirror images side by side with no dummies.
     - lvs of tail_mirror and osc_core; power at ff_hot on the extracted core
   * - L4
     - Estimated wire loads are ideal capacitors in the leaf schematics, and an ideal element fails LVS.
     - breaks LVS until the order is fixed
     - The loads left the schematics of osc_core, tail_mirror and shaper in the change that added the layout. The block benches carry them on the ports, and the CLKOSC wire to the logic is in spice/vco.spice.
     - lvs of the three blocks
   * - L5
     - Edge stubs for labels and D1 and D2 at minimum spacing add drain capacitance for nothing.
     - minor
     - Every port is labelled on a wire that runs there. D1 and D2 run 1.0 um apart in osc_core and the core, and the extraction gives 29.9 and 31.2 fF of wiring on them.
     - extracted core figures in every bench


Review of the trim plan
-----------------------

A reading of the trim plan against the design as built, with the CI run's figures, added T1 to T5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The bow budget took the trimmed error as 0.75 of the INL, but against a seven-point best fit the line through the Chebyshev nodes leaves 0.9 of it for a pure quadratic, and more for the odd part that ff_hot has at the top. At ff_hot the 16 us error came to about 18.5 mV against 18 mV.
     - puts the trimmed-error rows at risk at ff_hot
     - The trim points are fixed at 780 and 1230 mV, the pair that leaves the least worst bow over the transfer bench's frequencies at the three corners and the eight crossings: 13.0 mV at most (ss_cold_low_rc) and 12.7 mV at ff_hot, against 14.4 mV for the Chebyshev nodes (doc/notes/trim-points.md).
     - trim bench at every corner (rows trimmed_error and trimmed_error_16us); `tools/trim_points.py` on the transfer runs at the corners and crossings, outside CI
   * - T2
     - The rows trim each corner at its own temperature and supply, which the tester never does. A part trimmed at 27 C and 1.8 V reads tens of mV off at 85 C and at -20 C, and no row shows it.
     - the user's accuracy over temperature is unseen
     - The rows keep the trim at the corner's own conditions, which is the accuracy of the trim itself and of a two-point retrim in the field. The trim bench also trims at 27 C and 1.8 V with the corner's process and prints the error read at the corner's conditions (trim_drift_mv), which stands unmet in signoff/pending with its figures. The datasheet states both, and the error after a one-point update of the offset.
     - trim bench at every corner (trim_drift_mv, field_error_mv); signoff/pending
   * - T3
     - Icarus counts ideal clocks from fixed start phases, so each conversion shows one quantization error, possibly near zero, and a part that misses by one count could pass.
     - puts the trimmed-error rows' honesty at risk
     - Every conversion of the trim bench runs at eight start phases of CLKOSC against REFCLK, and the codes of every pairing of the N_A and N_B values seen over the phases are used. The worst error is kept.
     - trim bench
   * - T4
     - Rejection checked only that the codes fit their fields, so a part a fifth slower than the slowest corner would be trimmed and shipped with its bow never checked.
     - lets bad parts through
     - tools/trim.py rejects a part whose N_A, N_B, gain or offset is outside the tester's ranges (N_A 450 to 1030, N_B 1000 to 2240, 0.37 to 0.81 mV a count, 350 to 460 mV), which are the trim bench's figures at 27 C and 1.8 V for the tt, ss and ff corners with 10% (50 mV on the offset) of margin. A normal conversion of 1.000 V with the codes loaded must then read within 18 mV.
     - tests/test_trim.py (each rejection, and a part a fifth slower than the slowest corner); tester procedure in doc/datasheet.md
   * - T5
     - Trim pins that feed the product with no latch let one COUNT mix old and new codes, and a gain briefly at 0 sends a raw count as millivolts.
     - breaks a conversion
     - conv_ctrl latches both codes when the window opens, with TM and WSEL, and the host changes them only while EN is low.
     - logic bench in CI: trim_codes_changed_in_window (codes changed twice in the window, once in the drain and once after DONE)

The correction adds the sign-extended offset after the shift, as ``TRIM_OFFSET + ((TRIM_GAIN * N64 + 2^15) >> 16)``, in the RTL and in tools/trim.py alike. Since real offsets are always positive, only the logic bench exercises the sign extension (trim_negative_offset_32us and trim_held_at_0).

Review of the input-chain layout plan
-------------------------------------

A reading of the plan to draw input_mux and vi_converter, against the netlisted leaves, the drawn core's scripts and extraction and the sign-off tool's documentation, added I1 to I4. Nothing was simulated for the reading. The figures below come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - I1
     - The planted resistor fault changed only the schematic and was built with ``make netlist``. Once vi_converter is simulated from its extraction, the unchanged layout is what runs, and the fault is no longer caught.
     - breaks the faults item of the converter configuration
     - tests/faults/degeneration_resistor_too_long.patch now enters R1 as ten segments in place of eight in the schematic and in layout/vi_converter.tcl alike (the two dummy segments wired into the string), and builds with ``make all``. In a copy with the patch the V-I block bench at ss_cold gave 32.8 uA at 1.3 V against 39.9 uA, on the extraction.
     - faults item of ``signoff run signoff/converter.toml`` in CI (f_high)
   * - I2
     - Each res_high_po segment carries its own heads while LVS compares only the summed length, so R1 drawn as 8 segments of 110/8 um comes out 7.7% high (13.59 against 12.62 kohm at tt), and osc_core's loads already extract at 30.6 kohm against 27.9 kohm for the schematic's single instance.
     - puts f_high at risk, and the two views disagree
     - R1 of vi_converter is eight series instances of 12.68 um in the schematic and the layout: 12.625 kohm against 12.624 kohm for one 110 um instance (ngspice at tt, doc/notes/vi_converter-r1-segments.md). osc_core's R1 and R2 are eight series instances of 7 um in the schematic, as drawn, so the schematic now has the extracted 30.6 kohm that every row was measured with.
     - lvs of vi_converter (frontend configuration) and osc_core (core configuration); vi_converter block bench on both views
   * - I3
     - The V-I block bench summed ``@m.xdut.xmp1...[cgg]``, device names that the extraction renames, so every figure of the deck was lost on the extraction.
     - breaks the frontend row
     - benches/blocks/vi_converter.sp takes every figure from probes and node voltages (the mirror gate's capacitance from its AC probe), and the gate-charge sum moved to benches/blocks/vi_converter_gate.sp, which runs only with ``--schematic``.
     - vi_current_ratio of ``signoff run signoff/frontend.toml`` at every corner in CI
   * - I4
     - Magic keeps every finger and dummy: vi_converter extracts as 208 transistors (146 fingers and 62 dummies) against 12 in the schematic, which would slow every transient bench.
     - breaks the CPU budget
     - layout/well_junction.py folds the fingers of each device of the extraction into one nf instance with the summed W and junction areas, drops the shorted dummies and keeps Magic's capacitors, for the core, osc_core, vi_converter and input_mux. It never folds with m. On the fully drawn chain the transient benches take less time than before on the schematic leaves, and the conversion bench 3.6 minutes at tt against 5.0 on the same machine, and 4.0 minutes alone at ff_hot (doc/notes/extracted-fingers-folded.md).
     - bench times in the README; CI wall time printed by .ci/run

Review of the modes plan
------------------------

A reading of the plan for the continuous mode, against the specification, the trim plan, the design as built and its drift over temperature, added M1 to M5. Nothing was simulated for the reading. The figures below come from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A reference-differential reading, a window on VFORCE and then one on VIN reported as VREF + G (N_in - N_ref), doubles the trim line's bow at the ends (about 1.8 times the INL with the reference at midscale). With the gain's drift, two windows' quantization and rounding it comes to about 29 mV at 1.3 V and ff_hot against 18 mV.
     - breaks the mode's purpose
     - That reading is dropped. A host that can drive VFORCE repeats the tester's two test-mode conversions in the field, which cancels the offset, the gain and their drift. The datasheet gives that field retrim with its accuracy.
     - trimmed_error and trimmed_error_16us at every corner (trim bench, trimmed at the corner's own temperature and supply)
   * - M2
     - With DONE low for one REFCLK cycle at each new count, a host polling at 1 MHz misses three strobes in four. A COUNT that changes as DONE rises tears a two-byte read (0x3FF to 0x400 read as 2047 or 0), and a stopped oscillator leaves DONE high over a stale count for ever.
     - breaks the host interface
     - COUNT is written once after each boundary and then held for a whole window, DONE stays high, and SEQ[1:0] steps with every count written. A boundary whose sample does not return within 16 REFCLK cycles gives COUNT 0 and steps SEQ.
     - logic bench: cont_host_polls_each_window, cont_host_read_overruns_window, cont_host_polls_too_slowly, the three cont_*oscillator_stops* cases, and a check on every CONT case that COUNT never changes without a step of SEQ
   * - M3
     - The single conversion's counter holds at 4095, so a counter that is never cleared sticks after 4096 periods (162 us at 1.3 V and tt) and every later count reads 0. Made to wrap at 12 bits instead, an over-range window reads as a small count.
     - breaks CONT after 162 us
     - A separate 14-bit wrapping counter, with the difference of two samples held at 4095. 14 bits read a 64 us window right up to 256 MHz.
     - logic bench: cont_past_4096_periods_64us_1v3 (29183 periods, so the 14-bit counter wraps too) and cont_over_range_64us (two windows at 70 MHz read 4095, the windows around them are right)
   * - M4
     - The settling guard of the reference-differential reading rested on restart_settle, a cold start with TM static, and not on a switch between two live inputs.
     - would have put that reading at risk
     - None needed, since the reading was dropped (M1).
     - none
   * - M5
     - Whole-circuit runs of five CONT windows and a reference-differential reading would take 16 to 27 minutes a corner.
     - breaks the CPU budget
     - The multi-window and phase-swept checks run in the logic bench (16 to 20 windows at eight start phases, about 2 s of Icarus for the whole bench). Transistors run three 16 us windows at tt only.
     - continuous_sum (continuous bench at tt); CI wall and CPU time printed by .ci/run

Two more findings came from writing the logic bench's cases:

- The rule that a host polling once a window reads every count whole holds only when the poll period plus the host's own read time fits in a window. A host polling every 15.1 us with a read of 2.4 us lost one count in 20 to an overwrite. It saw the loss from SEQ. The datasheet states the rule with the read time, and the bench keeps that host as cont_host_read_overruns_window, which requires only that every miss shows in SEQ.
- A sample taken from the unsynchronised request at every boundary cannot be caught by any of the project's simulations: every sample moves by the same amount, so the counts telescope unchanged, and neither Icarus nor d_cosim models metastability. The two request flip-flops (``req_sync``) are checked only by reading the RTL. A request synchronised at some boundaries and not at others is caught by the sum check, and a missing return synchroniser by the write latency.

Review of the temperature channel plan
--------------------------------------

A reading of the plan's temperature channel against the specification, the design as built and the kit's PNP models and mismatch slopes added P1 to P5. Nothing was simulated for the reading. This project builds the channel in two steps: the ptat leaf, the mux's third gate, TSEL in conv_ctrl and the channel's counts on the transistors first, and then the host's correction. P2 to P4 belong to the correction and are covered when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A host variable x = N_T/N_T0 - 1 carries each part's ptat offset times R2/R1 (about 18): 1 mV of forcing-pair offset moves VPTAT by 18 mV and the temperature estimate by 1.5 to 1.8 K, and 3 sigma takes VPTAT at 85 C to 1.235 V.
     - breaks the temperature estimate on many parts
     - The host forms t = G0 (N_T - N_T0), in which the part's constants cancel (next issue). ptat's forcing amplifier has a W=32 L=8 pair and long loads, 0.41 mV sigma of offset in 30 samples at tt, so 3 sigma times R2/R1 = 17 is 21 mV. VPTAT is 0.952 V at 27 C and tt.
     - vptat_range_mismatch (ptat_mismatch, 30 samples at -20, 27 and 85 C: 0.778 to 1.146 V); the temperature estimate over the samples comes with the correction
   * - P2
     - After a field update of the codes at 85 C, r - E(r, x) takes the drift out a second time.
     - wrong result, 10 to 18% of span
     - Each code set carries t_c, and V = r - [E(r, t) - E(r, t_c)]. Not built yet: this is the host's correction.
     - the next issue's tools/trim.py tests
   * - P3
     - A ptat stuck at zero current gives COUNT 0 with DONE high, which the host would read as a valid temperature.
     - silent wrong result
     - ptat's start-up: a MOS capacitor from the mirror gate to the inverted EN kicks the loop at every wake, and a precharged start node pulls the mirror gate down until VPTAT's resistor top passes half its level, then draws nothing. The host's refusals of N_T of 0 or 4095 come with the correction.
     - vptat_settle at every corner and vptat_settle_mismatch over 30 samples (ptat_startup, from power-down and after a 50 ns EN low pulse); the planted fault ptat_kick_capacitor_on_vss fails vptat_settle
   * - P4
     - The compensated-error split did not close at ss_cold and ff_hot.
     - puts the next issue's row at risk
     - The split counts the supply once, VPTAT moving at most 2 mV. ptat moves 0.74 mV from 1.62 to 1.98 V at tt (row ptat_supply), but 2.9 mV at ss_cold and 18 mV at ff_hot, where the R2 leg's PMOS has about 0.5 V across it at 1.62 V and 85 C. The corner's own supply is 1.98 V at ff_hot, so the shift from the tester's 1.8 V is the part that counts there. The row itself is the next issue's.
     - ptat_supply at tt; ptat_mismatch prints the other corners
   * - P5
     - A temperature bench shaped like the trim bench, and ptat's start-up with the oscillator in 30 samples, would break the CPU budget.
     - breaks the CPU budget
     - The trim bench carries the channel in one more run at the corner and one at the tester (2 us each, ptat starting from its operating point). ptat_startup and ptat_mismatch carry no oscillator. ptat itself sits in the vco and adds its 29 transistors to every transient of the whole circuit, which costs about a third more CPU a run (the midscale deck at tt, 17.2 s against 12.9 s with VPTAT from a source in its place, two runs side by side).
     - CI wall and CPU time printed by .ci/run; ci_cpu_time and the bench-time rows in signoff/pending
