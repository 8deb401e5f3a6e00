# vi_converter: power-down leakage of the supply switch

## What failed
The power-down current at ff_hot was 0.93 uA against a 0.1 uA target (schematic, benches/blocks/vi_converter.sp, transient with EN low).

## Cause
All of it flowed through MH, the pfet_01v8 switch that feeds the mirror. At L=0.15 the kit's pfet_01v8 model leaks 44 nA per um of width at ff, 85 C with VGS = 0. At L=0.25 the same model leaks about 0.5 pA per um.

## Fix
MH is now L=0.25. The power-down current at ff_hot fell to 96 pA.

The longer switch has more on-resistance. At W=20 it dropped 31 mV at ss_cold with 1.3 V input, which came straight out of the input headroom. It is now W=60 (nf=12), which drops 10 mV. The enable inverter was widened to W=2/1 to drive the larger gate.
