* vco: analog chain from the input pins to the oscillator clock
.subckt vco VDDA VSS VIN VFORCE EN TM CLKOSC
xmux VDDA VSS VIN VFORCE EN TM VG input_mux
xvi VDDA VSS VG EN NB vi_converter
xcore VDDA VSS EN NB S1 S2 D1 D2 CLKOSC core

* estimated wire load: CLKOSC runs about 100 um from the drawn core to the logic
cwire CLKOSC VSS 10f
.ends vco
