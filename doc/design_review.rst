Design review
=============

The plan was read against the specification before any circuit was drawn, by working concrete cases through it at the worst corner. A second reading added S1 to S3. Each finding below has its failing case, its severity, what the design does about it, and the bench or run in this project that covers it. Where that bench belongs to a part not built yet, the row says so.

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
     - The shaper is an NMOS pair on D1 and D2 with its tail mirrored from NB, so it decides at the crossing, followed by the skewed inverter. Its block bench (schematic) puts the trip within 2.3 mV of the crossing and 173 mV inside both drain levels at every corner and crossing.
     - transfer and conversion at every corner; benches/blocks/shaper.sp at the corners and four crossings (run once, outside CI)
   * - R2
     - The shaper leaks in power-down: a drain at VDDA with an lvt PMOS on at ff_hot passes about 0.9 uA.
     - puts powerdown_current at risk
     - Standard-threshold switches in series with every static path of the shaper, longer than minimum where the full supply sits across them.
     - power at ff_hot
   * - R3
     - The clamp's corner shift was left out of the frequency plan. A pfet_01v8_lvt clamp spreads f by 3.9 times over corners.
     - breaks f_high at ss_cold
     - The clamp is an nfet_01v8_lvt with its body on its source (own p-well), L=1, so the swing is one lvt VGS with no body effect.
     - transfer at every corner; count_64us_high from the model (model not built yet)
   * - R4
     - "VGS above 0.3 V at ff_hot" ignores body effect, so a design at that edge gives f_ratio near 2.2.
     - puts f_ratio at risk
     - The input device keeps its body at VSS and runs at 0.485 V of VGS at 0.7 V input at ff_hot (vi_converter block bench).
     - transfer at ff_hot
   * - R5
     - The settle budget left out the slew of a large PMOS mirror gate: 240 to 445 ns at ss_cold.
     - puts settle at risk
     - The mirror gate is 1.5 to 1.9 pF by the vi_converter block bench, under the 2 pF budget, and wakes in about 50 ns.
     - startup at every corner; outside CI, `signoff sim signoff/converter.toml startup --at vstart=0.7` settled in 125, 181 and 93 ns at tt, ss_cold and ff_hot (schematic)
   * - R6
     - With 0 V on the timing capacitor the tails wake into the balanced state, and the first transition waits on numerical residue.
     - puts settle at risk at every corner
     - In power-down side 1 of the core (S1, D1) sits at VDDA and side 2 (S2, D2) at VSS, so C1 stores VDDA with no current anywhere. At wake S1 is held until a delayed enable (END), so the first half-cycle is the tails discharging S1.
     - startup at every corner; outside CI, 30 mismatch samples of startup at tt (`--samples 30`) settled in 80.7 to 85.6 ns (schematic)
   * - R7
     - The supply split added to exactly 4.0% with every term of one sign, and left out the input device.
     - puts supply_shift at risk
     - Tails at L=2, a self-cascoded PMOS mirror in vi_converter (about 1% across the supply), budget held as planned.
     - supply at every corner
   * - R8
     - A restart by TM or WSEL left DONE high over the old COUNT and summed two windows; TM and WSEL were not synchronised.
     - breaks the tester procedure
     - A restart drops DONE at once, waits for the acknowledgement to read low, and the counter clears on the rising edge of its synchronised gate. TM and WSEL pass two flip-flops.
     - benches/blocks/conv_ctrl.sp (WSEL restart, outside CI); the logic bench is not built yet
   * - R9
     - The window opened on a timer alone, before a slow oscillator had settled, and a dead oscillator still got a window.
     - puts window_after_settle at risk
     - The window opens at the later of three REFCLK cycles and a ready flag after 8 oscillator cycles. A ready timeout gives DONE with COUNT at 0.
     - conversion at 0.7 V at every corner (wake_margin_ns); the dead-oscillator case waits for the logic bench
   * - R10
     - The acknowledgement timeout copied a counter that was still counting.
     - minor
     - A timeout sets COUNT to 0, and COUNT is copied only once the acknowledgement reads low.
     - logic bench, not built yet
   * - R11
     - The CPU line missed the conversion bench, 3.5 to 5 minutes a corner.
     - minor
     - The conversion bench has its own time limit, and CI prints its wall time.
     - .ci/run
   * - S1
     - A precharged capacitor hides a balanced state that the clamp sizing makes stable: with pair gm below the load conductance at balance, a core that starts from 0 V across C1, or whose force pin rises from 0 V with EN high, stays balanced.
     - breaks settle in the field
     - The loop gain at balance was 1.0 to 1.09 in the first sizing and is 1.5 to 2.9 now (doc/notes/osc_core-balance-gain.md).
     - restart at every corner (project row restart_settle), at 0.7, 1.0 and 1.3 V
   * - S2
     - The stored state drives one plate far above VDDA at every wake: with S1 at VDDA, the lift of S2 pushes S1 towards 3 V.
     - overstress at every wake
     - The stored charge stays, and S1 and D1 are held at VDDA until the lift of side 2 is over (doc/notes/osc_core-wake-overshoot.md). The highest node is 57 to 68 mV above VDDA.
     - startup at every corner (project row wake_overshoot, 100 mV)
   * - S3
     - Three separate layouts of osc_core, tail_mirror and shaper leave the wires between them out of every extracted run, and DRC and LVS never see the blocks together.
     - the extracted rows would not show the real core
     - The layout is not drawn yet. When it is, one core cell places and wires the three blocks, and DRC, LVS and extraction run on that cell.
     - not built yet (signoff/pending)
