* vco: analog chain from the input pins to the oscillator clock
.subckt vco VDDA VSS VIN VFORCE EN TM CLKOSC
xmux VDDA VSS VIN VFORCE EN TM VG input_mux
xvi VDDA VSS VG EN NB vi_converter
xtail VDDA VSS EN NB S1 S2 tail_mirror
xosc VDDA VSS EN S1 S2 D1 D2 osc_core
xshape VDDA VSS EN D1 D2 NB CLKOSC shaper
.ends vco
