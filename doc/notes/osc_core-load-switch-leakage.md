# osc_core: load switch leakage in power-down

## What failed

The load switches MT1 and MT2 were drawn at the minimum L of 0.15 um. In power-down T2 sits at VSS, so MT2 has the whole supply across it. The shaper's power-down runs showed that a minimum-length pfet_01v8 leaks about 57 nA per um of width at ff_hot, which makes 2.3 uA for W=40, over the 1 uA limit alone.

## Fix

Both load switches are L=0.18 um, about 1.4 nA per um at ff_hot. The power bench gives 0.12 uA for the whole analog chain at ff_hot (schematic). This was caught by reading the shaper's figures before the power bench had run on the oscillator, so no failing run of it exists.
