# ptat: the forcing amplifier latched with its tail node at VSS

In the first sizing, the operating point at tt and ss_cold had mirror_gate at 56 mV and 8 uA in each leg. The amplifier's tail, mirrored from the legs through the bias leg, asked for more current than its long, narrow PMOS loads could supply at full gate drive. The tail node then fell to 40 mV, both pair devices went into triode, and MN2 held mirror_gate low. This state is stable, so an operating point or a glitch could leave ptat there.

We fixed it by degenerating the tail with one resistor unit (RT) and biasing its diode ND in weak inversion. The tail current is then set by RT and the difference of two gate voltages, and grows only with the logarithm of the mirror current. At 10 times the bias current the tail is about twice its normal value, which the loads can always supply. The operating point at tt, ss_cold and ff_hot now lands on the intended state with no node set.
