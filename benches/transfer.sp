* transfer: vco frequency at seven DC inputs
.include $ROOT/spice/vco.spice
.param vin=1.0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 {vin}
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 50
rtm tm 0 50

xvco vdda 0 vin vforce en tm clkosc 0 vco
* first gate of the logic and the clock net behind it
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam vin=$level
  reset
  tran 0.1n 2.5u
  wrdata transfer_$level v(clkosc) v(xvco.xvi.mirror_gate) v(xvco.xvi.input_source)
end
.endc
.end
