# shaper: oscillator output shaper

The shaper turns the two complementary drains of the relaxation oscillator into the rail-to-rail clock CLKOSC. An NMOS differential pair compares D1 with D2, so the decision falls at the crossing of the two drains and does not depend on a PMOS threshold. Its tail is mirrored from NB, the oscillator's own tail bias, so the shaper speeds up with the oscillator. The schematic is xschem/shaper.sch and the development testbench is benches/blocks/shaper.sp.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply |
| VSS | supply | ground |
| EN | in | enable, VDDA-level logic, low for power-down |
| D1, D2 | in | oscillator drains, VDDA down to VDDA - 0.55 V |
| NB | in | gate of the oscillator's tail mirror (four W=5 L=2 devices carrying I) |
| CLKOSC | out | clock, high while D2 is above D1, low in power-down |

## Circuit

The input pair M1 and M2 (nfet_01v8, W=1 L=0.5) has a tail M6 that is one oscillator tail device (W=5 L=2), so it carries I/4, up to 15 uA. The pair is loaded by an lvt PMOS mirror (M3, M4). The standard pfet_01v8 needs about 1.2 V of gate drive at this current, which would push the pair into triode at 1.62 V.

The second stage is a skewed inverter whose pull-down is a current sink. M7 (lvt PMOS, twice the mirror device) pulls RAIL_OUT up, and a second I/4 sink (M9) pulls it down. At balance M7 carries exactly the sink current, so the stage adds no systematic offset, and its current can never exceed I/4. RAIL_OUT rises fast and falls at the sink's slew rate, so the next inverter (M10, M11) has its threshold skewed high to catch the falling edge early. The buffer M12, M13 drives CLKOSC into one sky130_fd_sc_hd__inv_1 input and about 5 fF of wire.

The static current from VDDA is I/4 with RAIL_OUT low and I/2 with RAIL_OUT high, so at most 30 uA at I = 60 uA.

## Power-down

EN low opens the standard-threshold switches M5 (tail), M8 (sink) and M22 (in series with the lvt M7). The pfets M14, M15, M16 and M23 pull TAIL, MIRROR, DIFF_OUT and DRIVE to VDDA, and the nfets M17, M18 and M19 pull RAIL_OUT, TAIL_LOW and SINK_LOW to VSS, so every node sits at a rail and CLKOSC is low. EN_N is made locally by M20 and M21. The pfets that stay off with the full supply across them (M12, M22) are longer than minimum, because a minimum-length pfet_01v8 leaks about 57 nA/um at ff_hot.

## Figures

Schematic, benches/blocks/shaper.sp, one run at each corner through `signoff sim build/dev/shaper.toml blk`. Each figure is the worst over the swings of 0.35, 0.45 and 0.55 V. Duty cycle and delay at 60 MHz use I = 60 uA, at 4 MHz I = 15 uA.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| CLKOSC high level (V) | 1.800 | 1.620 | 1.980 | within 10% of VDDA |
| CLKOSC low level (V) | 0.000 | 0.000 | 0.000 | within 10% of VSS |
| Duty cycle at 60 MHz (%) | 52.0 | 48.6 | 53.8 | 40 to 60 |
| Duty cycle at 4 MHz (%) | 51.1 | 50.6 | 51.5 | 40 to 60 |
| Delay from the crossing at 60 MHz (ns) | 1.6 | 1.6 | 1.9 | |
| Delay from the crossing at 4 MHz (ns) | 5.0 | 4.2 | 5.8 | |
| Trip offset from the crossing (mV) | 1.3 | 2.3 | 0.4 | at most 100 |
| Trip margin inside the drain levels (mV) | 174 | 173 | 175 | at least 100 |
| Static current, I = 60 uA (uA) | 29.7 | 29.0 | 30.4 | at most 40 |
| Current while switching at 60 MHz (uA) | 25.5 | 24.4 | 28.3 | |
| Power-down current (uA) | 0.00002 | 0.00001 | 0.0018 | at most 0.1 |
| Input capacitance D1, D2 at the crossing (fF) | 1.8, 7.4 | 1.7, 7.5 | 1.9, 5.8 | |

The trip offset and margin come from a DC sweep of D1 with D2 held at the crossing, at both 0.35 and 0.55 V of swing. The input capacitance of D2 is larger because it carries the Miller part from DIFF_OUT, and only near the crossing.

## Schematic source

The first version of xschem/shaper.sch was typed out by a short script that was not kept. The schematic itself is the source now and is edited directly.
