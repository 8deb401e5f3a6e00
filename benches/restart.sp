* restart: EN held high while the force pin rises from 0 V, so the timing capacitor starts at 0 V
.include $ROOT/spice/vco.spice
.param target=1.0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 0
rin vin_src vin 10k
vforce vforce_src 0 pwl(0 0 200n 0 300n {target})
rforce vforce_src vforce 1k
ren en_src en 50
ven en_src 0 {vdd}
rtm tm_src tm 50
vtm tm_src 0 {vdd}

xvco vdda 0 vin vforce en tm clkosc 0 vco
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.7 1.0 1.3
  alterparam target=$level
  reset
  tran 0.1n 2u
  wrdata restart_$level v(clkosc) v(vforce)
end
.endc
.end
