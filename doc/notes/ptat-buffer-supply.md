# ptat: the buffer moved VPTAT with the supply

The first buffer (NMOS pair W=4 L=1, standard PMOS loads W=2 L=4) moved VPTAT by 3.2 mV from 1.62 to 1.98 V at tt while r2_top moved 0.8 mV, against a limit of 2 mV. At 1.62 V the standard loads left the pair's diode-side drain only 0.12 V above its source, and the short pair's DIBL followed the supply on that side alone.

We moved the loads to pfet_01v8_lvt W=2 L=8, which raises that drain by about 0.35 V, and lengthened the pair to L=4. VPTAT now moves 0.74 mV at tt.
