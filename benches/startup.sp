* startup: EN rising at midscale from the power-down operating point, no initial condition
.include $ROOT/spice/vco.spice
.param vstart=1.0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 {vstart}
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50
rtm tm 0 50

xvco vdda 0 vin vforce en tm clkosc 0 vco
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1.6u
wrdata startup.txt v(clkosc) v(en) v(vdda) v(xvco.s1) v(xvco.s2) v(xvco.d1) v(xvco.d2)
.endc
.end
