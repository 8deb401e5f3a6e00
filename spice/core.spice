* core: the drawn cell with the oscillator, its tail pair and the shaper
.subckt core VDDA VSS EN NB S1 S2 D1 D2 CLKOSC
xtail VDDA VSS EN NB S1 S2 tail_mirror
xosc VDDA VSS EN S1 S2 D1 D2 osc_core
xshape VDDA VSS EN D1 D2 NB CLKOSC shaper
.ends core
