input_mux block testbench

* Fifteen segments of 300 ns follow EN. VIN is selected at 0.7, 1.0 and 1.3 V, then VFORCE at the
* same three. The other pin sits at 2.0 V less the selected one, and VPTAT at the end of its range
* away from it, so that the gates that are off see the largest voltage across them. Then TSEL selects
* VPTAT at 0.8, 0.95 and 1.13 V, first with TM high and then low, while VIN and VFORCE sit at 2.0 V
* less VPTAT. Last, VIN is selected at those three voltages with VPTAT beside it, as the reference for
* the VPTAT path. EN falls after the last segment and VPTAT falls with it, as ptat powers down,
* while VIN rises to 1.3 V, the most across its gate in power-down.
.param t_edge=2n t_seg=300n t_en=20n
.param t1={t_en+t_seg} t2={t_en+2*t_seg} t3={t_en+3*t_seg} t4={t_en+4*t_seg} t5={t_en+5*t_seg}
.param t6={t_en+6*t_seg} t7={t_en+7*t_seg} t8={t_en+8*t_seg} t9={t_en+9*t_seg} t10={t_en+10*t_seg}
.param t11={t_en+11*t_seg} t12={t_en+12*t_seg} t13={t_en+13*t_seg} t14={t_en+14*t_seg}
.param t15={t_en+15*t_seg}
.param t_stop={t15+400n}

Vdda vdda 0 dc {vdd}
Vload vload 0 dc {vdd}

* sensor through 10 kohm, tester force pin through 1 kohm
Vvin vin_source 0 dc 1.0 pwl(0 0.7 {t1} 0.7 {t1+t_edge} 1.0 {t2} 1.0 {t2+t_edge} 1.3
+ {t4} 1.3 {t4+t_edge} 1.0 {t5} 1.0 {t5+t_edge} 0.7
+ {t6} 0.7 {t6+t_edge} 1.2 {t7} 1.2 {t7+t_edge} 1.05 {t8} 1.05 {t8+t_edge} 0.87
+ {t9} 0.87 {t9+t_edge} 1.2 {t10} 1.2 {t10+t_edge} 1.05 {t11} 1.05 {t11+t_edge} 0.87
+ {t12} 0.87 {t12+t_edge} 0.8 {t13} 0.8 {t13+t_edge} 0.95 {t14} 0.95 {t14+t_edge} 1.13
+ {t15} 1.13 {t15+t_edge} 1.3)
Rvin vin_source vin 10k
Vvforce vforce_source 0 dc 1.0 pwl(0 1.3 {t1} 1.3 {t1+t_edge} 1.0 {t2} 1.0 {t2+t_edge} 0.7
+ {t4} 0.7 {t4+t_edge} 1.0 {t5} 1.0 {t5+t_edge} 1.3
+ {t6} 1.3 {t6+t_edge} 1.2 {t7} 1.2 {t7+t_edge} 1.05 {t8} 1.05 {t8+t_edge} 0.87
+ {t9} 0.87 {t9+t_edge} 1.2 {t10} 1.2 {t10+t_edge} 1.05 {t11} 1.05 {t11+t_edge} 0.87
+ {t12} 0.87 {t12+t_edge} 1.2 {t13} 1.2 {t13+t_edge} 1.05 {t14} 1.05 {t14+t_edge} 0.87)
Rvforce vforce_source vforce 1k

* ptat's output buffer, taken as 1 kohm
Vvptat vptat_source 0 dc 0.95 pwl(0 0 {t_en} 0 {t_en+t_edge} 1.13 {t1} 1.13 {t1+t_edge} 0.8
+ {t3} 0.8 {t3+t_edge} 1.13 {t4} 1.13 {t4+t_edge} 0.8
+ {t6} 0.8 {t7} 0.8 {t7+t_edge} 0.95 {t8} 0.95 {t8+t_edge} 1.13
+ {t9} 1.13 {t9+t_edge} 0.8 {t10} 0.8 {t10+t_edge} 0.95 {t11} 0.95 {t11+t_edge} 1.13
+ {t12} 1.13 {t12+t_edge} 0.8 {t13} 0.8 {t13+t_edge} 0.95 {t14} 0.95 {t14+t_edge} 1.13
+ {t15} 1.13 {t15+t_edge} 0)
Rvptat vptat_source vptat 1k

Ven en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {t15} {vdd} {t15+t_edge} 0)
Vtm tm 0 dc 0 pwl(0 0 {t3} 0 {t3+t_edge} {vdd} {t9} {vdd} {t9+t_edge} 0)
Vtsel tsel 0 dc 0 pwl(0 0 {t6} 0 {t6+t_edge} {vdd} {t12} {vdd} {t12+t_edge} 0)

Xdut vdda 0 vin vforce vptat en tm tsel vg input_mux

* VG load: the V-I input device on its degeneration string. Its drain has a supply of its own, so
* that the VDDA current is the mux's alone.
XMload vload vg source 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRload 0 source 0 sky130_fd_pr__res_high_po_2p85 L=110

* test current for the on-resistance, zero in the transient
Itest vg 0 dc 0

.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} t8={t8} t9={t9} t10={t10}
.csparam t11={t11} t12={t12} t13={t13} t14={t14} t15={t15} t_stop={t_stop} vdd_nominal={vdd}

.control
set num_threads=1

tran 0.5n $&t_stop 0 1n

* VG at the end of each segment, and its drift over the last 50 ns as a settling check
set failed = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
let t_from = t15 + 200n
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
  let ptat_0p8 = 1000*max(abs(vg_seg7 - vg_seg13), abs(vg_seg10 - vg_seg13))
  let ptat_0p95 = 1000*max(abs(vg_seg8 - vg_seg14), abs(vg_seg11 - vg_seg14))
  let ptat_1p13 = 1000*max(abs(vg_seg9 - vg_seg15), abs(vg_seg12 - vg_seg15))
  let ptat_worst = max(ptat_0p8, max(ptat_0p95, ptat_1p13))
  let drift = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let drift = max(drift, drift_seg$k)
  end
  let pd = 1e9*abs(ipd)
  let pd_vin = 1e9*abs(ivin_pd)
  let vg_off = 1000*abs(vg_pd)
  echo "path_difference_mv_0p7 = $&diff_0p7"
  echo "path_difference_mv_1p0 = $&diff_1p0"
  echo "path_difference_mv_1p3 = $&diff_1p3"
  echo "path_difference_mv = $&worst"
  echo "ptat_path_difference_mv_0p8 = $&ptat_0p8"
  echo "ptat_path_difference_mv_0p95 = $&ptat_0p95"
  echo "ptat_path_difference_mv_1p13 = $&ptat_1p13"
  echo "ptat_path_difference_mv = $&ptat_worst"
  echo "settle_drift_mv = $&drift"
  echo "powerdown_na = $&pd"
  echo "powerdown_vin_na = $&pd_vin"
  echo "vg_powerdown_mv = $&vg_off"
end

* on-resistance of each path, pin to VG, with 10 uA drawn from VG. The selected source is raised by
* the drop across its own resistor, so that every pin sits at the voltage of the step.
alter ven dc = $&vdd_nominal
alter itest dc = 10u
set ron_vin = 0
set ron_vforce = 0
foreach vpin 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3
  let raised = $vpin + 0.1
  alter vvin dc = $&raised
  alter vvforce dc = $vpin
  alter vvptat dc = $vpin
  alter vtm dc = 0
  alter vtsel dc = 0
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

* the VPTAT path over VPTAT's range with its offset
set ron_vptat = 0
foreach vpin 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  let raised = $vpin + 0.01
  alter vvin dc = $vpin
  alter vvforce dc = $vpin
  alter vvptat dc = $&raised
  alter vtm dc = 0
  alter vtsel dc = $&vdd_nominal
  op
  let r = (v(vptat) - v(vg))/10u
  let worst = $ron_vptat
  if r > worst
    set ron_vptat = "$&r"
  end
end
echo "ron_vin_ohm = $ron_vin"
echo "ron_vforce_ohm = $ron_vforce"
echo "ron_vptat_ohm = $ron_vptat"

* VPTAT's pull on VG through its gate when off: VIN selected at either end of its range, VPTAT moved
* from VIN's voltage to the far end of its own
alter itest dc = 0
alter vtsel dc = 0
set ptat_off = 0
alter vvin dc = 0.7
alter vvforce dc = 0.7
dc vvptat 0.7 1.25 0.55
let shift = 1000*abs(v(vg)[1] - v(vg)[0])
set ptat_off = "$&shift"
alter vvin dc = 1.3
alter vvforce dc = 1.3
dc vvptat 1.3 0.75 -0.55
let shift = 1000*abs(v(vg)[1] - v(vg)[0])
let worst = $ptat_off
if shift > worst
  set ptat_off = "$&shift"
end
echo "ptat_off_shift_mv = $ptat_off"
.endc
.end
