* core: the drawn core alone, woken by EN with a fixed signal current into NB
.param ibias=30u

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50

* the V-I converter's output current, switched on with EN as it is in the converter
iin vdda nb pwl(0 0 50n 0 60n {ibias})

xcore vdda 0 en nb s1 s2 d1 d2 clkosc core
cwire clkosc 0 10f
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1.6u
wrdata core.txt v(clkosc) v(en) v(vdda) v(s1) v(s2) v(d1) v(d2)
.endc
.end
