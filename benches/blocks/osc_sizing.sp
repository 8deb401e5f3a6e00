* osc_sizing: oscillator core with ideal tails, loop gain at balance, frequency and swing at four currents
.param iprobe=0 itail=50u rl=60 wc=23 lc=23 wcl=32 lcl=1 wp=30 lp=0.3
.subckt oscx VDDA VSS S1 S2 D1 D2
xm1 D1 D2 S1 VSS sky130_fd_pr__nfet_01v8_lvt W={wp} L={lp} nf=6 ad={wp*0.29/2} as={wp*0.29/2} pd={wp} ps={wp}
xm2 D2 D1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W={wp} L={lp} nf=6 ad={wp*0.29/2} as={wp*0.29/2} pd={wp} ps={wp}
xr1 VDDA D1 VSS sky130_fd_pr__res_high_po_0p69 l={rl*1000/470*0.69}
xr2 VDDA D2 VSS sky130_fd_pr__res_high_po_0p69 l={rl*1000/470*0.69}
xc1 VDDA VDDA D1 D1 sky130_fd_pr__nfet_01v8_lvt W={wcl} L={lcl} nf=4 ad={wcl*0.29/2} as={wcl*0.29/2} pd={wcl} ps={wcl}
xc2 VDDA VDDA D2 D2 sky130_fd_pr__nfet_01v8_lvt W={wcl} L={lcl} nf=4 ad={wcl*0.29/2} as={wcl*0.29/2} pd={wcl} ps={wcl}
xcap S1 S2 sky130_fd_pr__cap_mim_m3_1 W={wc} L={lc} MF=1
.ends
vdd vdda 0 {vdd}
x1 vdda 0 s1 s2 d1 d2 oscx
i1 s1 0 dc {itail} pwl(0 0 10n {itail})
i2 s2 0 dc {itail} pwl(0 0 10n {itail})
ip d1 0 dc {iprobe}
.ic v(s1)=0.8 v(s2)=1.2
.control
set num_threads=1
set wr_singlescale
foreach cur 15u 60u
alterparam itail=$cur
alterparam iprobe=0
reset
op
let gmp = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let vd0 = v(d1)
set gmpv = $&gmp
set vd0v = $&vd0
alterparam iprobe=0.1u
reset
op
let gload = 0.1e-6/($vd0v - v(d1))
let loop = $gmpv/gload
echo "I=$cur"
print loop gload v(d1) v(s1)
echo "gmp $gmpv vd0 $vd0v"
end
alterparam iprobe=0
let fl = vector(4)
let il = vector(4)
let k = 0
foreach cur 15u 30u 45u 60u
alterparam itail=$cur
reset
tran 0.05n 2000n uic
meas tran t1 when v(d1)=v(d2) td=1.2u rise=1
meas tran t2 when v(d1)=v(d2) td=1.2u rise=5
let f_mhz = 4/(t2-t1)/1e6
meas tran dmin min v(d1) from=1200n to=2000n
meas tran dmax max v(d1) from=1200n to=2000n
meas tran smin min v(s1) from=1200n to=2000n
let dv = dmax - dmin
echo "I=$cur"
print f_mhz dv smin
end
.endc
.end
