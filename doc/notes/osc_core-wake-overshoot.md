# osc_core: source plate above VDDA at wake

## What failed

The first osc_core held S1 and D1 at VDDA and S2 and D2 at VSS in power-down, and released all of them when EN rose. In the block bench (benches/blocks/osc_core.sp, tt, schematic) S1 went to 2.37 V and D1 to 2.16 V within 1 ns of EN, with VDDA at 1.8 V.

## Cause

When the load switch MT2 opens, the clamp MC2 pulls D2 up hard and M2, whose gate D1 sits at VDDA, lifts S2 from 0 V to about 1.1 V in well under a nanosecond. That charge goes through C1 into S1, and the hold switch MS1 (then W=4) could not sink a few milliamperes. D1 was released at EN as well, so the coupling through M2's gate lifted it too.

## Fix

D1 now stays held until END, like S1, and MS1 is W=24. The local ENB inverter has a long pull-down (L=4), so MT1 and MT2 open over several nanoseconds and the lift draws a few hundred microamperes. The highest node in the same bench is now 1.87 V at tt, 1.69 V at ss_cold (VDDA 1.62 V) and 2.04 V at ff_hot (VDDA 1.98 V). The startup bench prints the highest of S1, S2, D1 and D2 above VDDA as wake_overshoot_mv, and the project row wake_overshoot holds it to 100 mV.
