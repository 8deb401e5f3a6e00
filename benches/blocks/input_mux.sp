input_mux block testbench

* Six segments of 300 ns follow EN. VIN is selected at 0.7, 1.0 and 1.3 V, then VFORCE at the same
* three. The other pin sits at 2.0 V less the selected one, so that the gate that is off sees the
* largest voltage across it. EN falls after the last segment.
.param t_edge=2n t_seg=300n t_en=20n
.param t1={t_en+t_seg} t2={t_en+2*t_seg} t3={t_en+3*t_seg}
.param t4={t_en+4*t_seg} t5={t_en+5*t_seg} t6={t_en+6*t_seg}
.param t_stop={t6+400n}

Vdda vdda 0 dc {vdd}
Vload vload 0 dc {vdd}

* sensor through 10 kohm, tester force pin through 1 kohm
Vvin vin_source 0 dc 1.0 pwl(0 0.7 {t1} 0.7 {t1+t_edge} 1.0 {t2} 1.0 {t2+t_edge} 1.3
+ {t4} 1.3 {t4+t_edge} 1.0 {t5} 1.0 {t5+t_edge} 0.7)
Rvin vin_source vin 10k
Vvforce vforce_source 0 dc 1.0 pwl(0 1.3 {t1} 1.3 {t1+t_edge} 1.0 {t2} 1.0 {t2+t_edge} 0.7
+ {t4} 0.7 {t4+t_edge} 1.0 {t5} 1.0 {t5+t_edge} 1.3)
Rvforce vforce_source vforce 1k

Ven en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {t6} {vdd} {t6+t_edge} 0)
Vtm tm 0 dc 0 pwl(0 0 {t3} 0 {t3+t_edge} {vdd})

Xdut vdda 0 vin vforce en tm vg input_mux

* VG load: the V-I input device on its degeneration string. Its drain has a supply of its own, so
* that the VDDA current is the mux's alone.
XMload vload vg source 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRload 0 source 0 sky130_fd_pr__res_high_po_2p85 L=110

* test current for the on-resistance, zero in the transient
Itest vg 0 dc 0

.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t_stop={t_stop} vdd_nominal={vdd}

.control
set num_threads=1

tran 0.5n $&t_stop 0 1n

* VG at the end of each segment, and its drift over the last 50 ns as a settling check
set failed = 0
foreach k 1 2 3 4 5 6
  let t_end = t$k - 5n
  let t_early = t$k - 55n
  let vg_end = -1
  let vg_early = -1
  meas tran vg_end find v(vg) at=$&t_end
  meas tran vg_early find v(vg) at=$&t_early
  if vg_end < 0 | vg_early < 0
    set failed = 1
  end
  let vg_seg$k = vg_end
  let drift_seg$k = 1000*abs(vg_end - vg_early)
end

* power-down: supply and sensor current once EN has been low for 200 ns
let t_from = t6 + 200n
let ipd = 1
let ivin_pd = 1
let vg_pd = -1
meas tran ipd avg i(vdda) from=$&t_from to=$&t_stop
meas tran ivin_pd avg i(vvin) from=$&t_from to=$&t_stop
meas tran vg_pd find v(vg) at=$&t_stop
if ipd = 1 | ivin_pd = 1 | vg_pd = -1
  set failed = 1
end

if $failed = 1
  echo "transient_fail = 1"
else
  let diff_0p7 = 1000*abs(vg_seg1 - vg_seg4)
  let diff_1p0 = 1000*abs(vg_seg2 - vg_seg5)
  let diff_1p3 = 1000*abs(vg_seg3 - vg_seg6)
  let worst = max(diff_0p7, max(diff_1p0, diff_1p3))
  let drift = max(max(drift_seg1, drift_seg2), max(max(drift_seg3, drift_seg4), max(drift_seg5, drift_seg6)))
  let pd = 1e9*abs(ipd)
  let pd_vin = 1e9*abs(ivin_pd)
  let vg_off = 1000*abs(vg_pd)
  echo "path_difference_mv_0p7 = $&diff_0p7"
  echo "path_difference_mv_1p0 = $&diff_1p0"
  echo "path_difference_mv_1p3 = $&diff_1p3"
  echo "path_difference_mv = $&worst"
  echo "settle_drift_mv = $&drift"
  echo "powerdown_na = $&pd"
  echo "powerdown_vin_na = $&pd_vin"
  echo "vg_powerdown_mv = $&vg_off"
end

* on-resistance of each path, pin to VG, with 10 uA drawn from VG. The selected source is raised by
* the drop across its own resistor, so that both pins sit at the voltage of the step.
alter ven dc = $&vdd_nominal
alter itest dc = 10u
set ron_vin = 0
set ron_vforce = 0
foreach vpin 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3
  let raised = $vpin + 0.1
  alter vvin dc = $&raised
  alter vvforce dc = $vpin
  alter vtm dc = 0
  op
  let r = (v(vin) - v(vg))/10u
  let worst = $ron_vin
  if r > worst
    set ron_vin = "$&r"
  end
  let raised = $vpin + 0.01
  alter vvin dc = $vpin
  alter vvforce dc = $&raised
  alter vtm dc = $&vdd_nominal
  op
  let r = (v(vforce) - v(vg))/10u
  let worst = $ron_vforce
  if r > worst
    set ron_vforce = "$&r"
  end
end
echo "ron_vin_ohm = $ron_vin"
echo "ron_vforce_ohm = $ron_vforce"
.endc
.end
