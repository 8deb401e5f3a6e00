* power: analog supply current at 1.3 V input, then with EN low, from one transient
.include $ROOT/spice/vco.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 1.3
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
ven en_src 0 pwl(0 0 20n 0 21n {vdd} 1.5u {vdd} 1.501u 0)
ren en_src en 50
rtm tm 0 50

xvco vdda 0 vin vforce en tm clkosc 0 vco
xfirst clkosc 0 0 vddd vddd clkosc_buf sky130_fd_sc_hd__clkbuf_1
ctree clkosc_buf 0 10f

.control
set num_threads=1
tran 0.1n 3u
meas tran active_a avg i(vdda) from=1.0u to=1.5u
meas tran powerdown_a avg i(vdda) from=2.5u to=3u
if active_a = 0 or powerdown_a = 0
  echo "measurement failed: a supply current came out exactly zero"
  quit 1
end
let active_ua = abs(active_a) * 1e6
let powerdown_ua = abs(powerdown_a) * 1e6
print active_ua powerdown_ua
.endc
.end
