* vco: analog chain from the input pins to the oscillator clock
.subckt vco VDDA VSS VIN VFORCE EN TM CLKOSC TSEL
xptat VDDA VSS EN VPTAT ptat
xmux VDDA VSS VIN VFORCE VPTAT EN TM TSEL VG input_mux
xvi VDDA VSS VG EN NB vi_converter
xcore VDDA VSS EN NB S1 S2 D1 D2 CLKOSC core

* estimated wire loads between the drawn leaves, about 0.1 fF/um on metal 2 with its fringe
* VG: about 100 um from the mux to the V-I input device's gate
cwire_vg VG VSS 10f
* VPTAT: about 50 um from ptat to the mux
cwire_vptat VPTAT VSS 5f
* NB: about 100 um from the V-I mirror output to the tail array's diode
cwire_nb NB VSS 10f
* CLKOSC: about 100 um from the drawn core to the logic
cwire CLKOSC VSS 10f
.ends vco
