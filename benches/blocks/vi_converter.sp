vi_converter development bench

* supplies
Vdda vdda 0 dc {vdd}
Vss vss 0 0
Vdig vdig 0 dc {vdd}

* sensor through the mux switch, 10k source and about 1k of transmission gate
Vsense sense 0 dc 1.0
Rsense sense mux 10k
Rmux mux vg 1k

* EN is high for the DC analyses. The transient holds it low for 1 us and raises it in 1 ns.
Ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 10u 20u)

Xdut vdda vss vg en nb_out vi_converter
Vmeas nb_out nb 0

* NB carries only the tail mirror's input, four diode-connected devices, and its hold switch.
* Wiring inside the block comes with its extraction.
Xtail1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
Xtail2 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
Xtail3 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
Xtail4 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'

* tail mirror holds NB at VSS while EN is low
Xinv en vss vss vdig vdig en_n sky130_fd_sc_hd__inv_1
Xhold nb en_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='0.29' as='0.29' pd='2.58' ps='2.58'

* probe for the mirror gate capacitance
Iprobe 0 xdut.mirror_gate dc 0 ac 1

.csparam vdd_nominal = {vdd}

* Use Gear. With trapezoidal integration the probe current keeps drifting for microseconds
* after the wake edge although every node has settled.
.option method=gear

.control
set num_threads=1
set noaskquit

* transfer, seven points
dc Vsense 0.7 1.3 0.1
let vin = v(vg)
let iout = i(Vmeas)
let n = length(vin)
let sx = mean(vin)
let sy = mean(iout)
let slope = mean((vin - sx) * (iout - sy)) / mean((vin - sx) * (vin - sx))
let fit = sy + slope * (vin - sx)
let span = iout[n-1] - iout[0]
let inl = 100 * vecmax(abs(iout - fit)) / span
let vsrc = v(xdut.input_source)
let sv = mean(vsrc)
let slope_input = mean((vin - sx) * (vsrc - sv)) / mean((vin - sx) * (vin - sx))
let inl_input = 100 * vecmax(abs(vsrc - sv - slope_input * (vin - sx))) / (vsrc[n-1] - vsrc[0])
let i_high = 1e6 * iout[n-1]
let i_low = 1e6 * iout[0]
let vgs_low = 1e3 * (v(vg)[0] - v(xdut.input_source)[0])
let vds_high = 1e3 * (v(xdut.mirror_gate)[n-1] - v(xdut.input_source)[n-1])
let vsg_high = 1e3 * (v(xdut.switched_supply)[n-1] - v(xdut.mirror_gate)[n-1])
let nb_high = 1e3 * v(nb)[n-1]
echo "i_high_ua = $&i_high"
echo "i_low_ua = $&i_low"
let i_ratio = iout[n-1] / iout[0]
echo "i_ratio = $&i_ratio"
echo "vgs_low_mv = $&vgs_low"
echo "vds_high_mv = $&vds_high"
echo "vsg_high_mv = $&vsg_high"
echo "nb_high_mv = $&nb_high"
echo "inl_pct = $&inl"
echo "inl_input_pct = $&inl_input"

* midscale and supply
op
let i_mid = 1e6 * i(Vmeas)
echo "i_mid_ua = $&i_mid"
set i_midscale = $&i_mid
alter Vdda dc = 1.62
alter Ven dc = 1.62
op
let i_supply = i(Vmeas)
set i_lowsupply = $&i_supply
let v_source = v(xdut.input_source)
set v_lowsupply = $&v_source
alter Vdda dc = 1.98
alter Ven dc = 1.98
op
let supply = 100 * abs(i(Vmeas) - $i_lowsupply) / (1e-6 * $i_midscale)
echo "supply_pct = $&supply"
let supply_input = 100 * abs(v(xdut.input_source) - $v_lowsupply) / v(xdut.input_source)
echo "supply_input_pct = $&supply_input"
alter Vdda dc = $&vdd_nominal
alter Ven dc = $&vdd_nominal

* wake and power-down, midscale input
alter Ven dc = 0
tran 0.1n 1.6u 0 0.5n
let ifinal = 1e-6 * $i_midscale
let outside = abs(i(Vmeas) - ifinal) - 0.01 * ifinal
let wake_exit_s = -1
meas tran wake_exit_s when outside=0 cross=last
if wake_exit_s > 1u
  let wake = 1e9 * (wake_exit_s - 1.0005u)
  echo "wake_ns = $&wake"
else
  echo "wake measure failed"
end
let i_end = i(Vmeas)[length(time) - 1]
let end_error = 100 * (i_end - ifinal) / ifinal
echo "wake_end_error_pct = $&end_error"
let off_current_a = 1
meas tran off_current_a avg i(Vdda) from=0.5u to=0.95u
if off_current_a < 1
  let pd_ua = -1e6 * off_current_a
  echo "pd_ua = $&pd_ua"
else
  echo "pd measure failed"
end
alter Ven dc = $&vdd_nominal

* mirror gate node capacitance
ac lin 1 1meg 1meg
let cap = 1e12 * imag(1 / v(xdut.mirror_gate)) / (2 * pi * 1e6)
echo "mirror_cap_pf = $&cap"
.endc

.end
