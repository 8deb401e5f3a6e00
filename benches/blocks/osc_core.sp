* osc_core and tail_mirror with a current stand-in for vi_converter
.param iin=50u
vdd vdda 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
ren en enx 50
iin vdda nbx dc 0 pwl(0 0 100n 0 110n {iin})
rnb nbx nb 1
xtail vdda 0 enx nb s1 s2 tail_mirror
xosc vdda 0 enx s1 s2 d1 d2 osc_core
cd1 d1 0 5f
cd2 d2 0 5f

* the schematic's wire estimates (drains about 40 um to the pair gates and the shaper, sources about
* 30 um to the tails), kept on the ports. The extracted osc_core carries its own wiring too, so this
* bench loads the block somewhat more than the drawn core does.
cwd1 d1 0 10f
cwd2 d2 0 10f
cws1 s1 0 8f
cws2 s2 0 8f
cwnb nb 0 15f
.control
set num_threads=1
tran 0.05n 1.5u
meas tran t1 when v(d1)=v(d2) td=1.0u rise=1
meas tran t2 when v(d1)=v(d2) td=1.0u rise=5
let f_mhz = 4/(t2-t1)/1e6
print f_mhz
meas tran s1max max v(s1) from=100n to=1.5u
meas tran s2max max v(s2) from=100n to=1.5u
meas tran s1min min v(s1) from=1u to=1.5u
meas tran dmin min v(d1) from=1u to=1.5u
meas tran tfirst when v(d1)=v(d2) td=101n cross=1
wrdata osc_core.txt v(s1) v(s2) v(d1) v(d2) v(enx) v(xosc.end)
.endc
.end
