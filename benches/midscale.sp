* midscale: vco frequency at 1.0 V input, short run for mismatch samples
.include $ROOT/spice/vco.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 1.0
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 50
rtm tm 0 50

xvco vdda 0 vin vforce en tm clkosc 0 vco
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2u
wrdata midscale.txt v(clkosc)
.endc
.end
