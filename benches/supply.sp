* supply: midscale frequency at 1.62, 1.80 and 1.98 V, at the corner's process and temperature
.include $ROOT/spice/vco.spice
.param supply={1.62 + 0}

vdda vdda 0 {supply}
vddd vddd 0 {supply}
vin vin_src 0 1.0
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
ven en_src 0 pwl(0 0 20n 0 21n {supply})
ren en_src en 50
rtm tm 0 50

xvco vdda 0 vin vforce en tm clkosc 0 vco
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1.62 1.80 1.98
  alterparam supply=$level
  reset
  tran 0.1n 2u
  wrdata supply_$level v(clkosc)
end
.endc
.end
