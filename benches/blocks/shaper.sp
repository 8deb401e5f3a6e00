shaper block testbench

.param sw=0.45 per=16.667n inb=60u t_off=1 d1dc={vdd} d2dc={vdd-sw/2} ac1=0 ac2=0

* supplies, the shaper alone on VDDA
Vdda vdda 0 {vdd}
Vbias vbias 0 {vdd}
Vload vload 0 {vdd}
Ven en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+100p} 0)

* drains as the oscillator presents them
Vd1 src1 0 dc {d1dc} ac {ac1} pulse({vdd} {vdd-sw} {per/4} 2n 2n {per/2-2n} {per})
Vd2 src2 0 dc {d2dc} ac {ac2} pulse({vdd-sw} {vdd} {per/4} 2n 2n {per/2-2n} {per})
Rd1 src1 d1 20k
Rd2 src2 d2 20k
Cd1 d1 0 30f
Cd2 d2 0 30f

* tail mirror diode, four devices as in the oscillator
Ibias vbias nb {inb}
XB1 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB2 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB3 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB4 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

Xdut vdda 0 en d1 d2 nb clkosc shaper

* load: counter input, the 10 fF wire to the logic that vco carries, and 5 fF more of estimated wiring
Xload clkosc 0 0 vload vload yload sky130_fd_sc_hd__inv_1
Cwire clkosc 0 15f
Cyload yload 0 2f

.control
set num_threads=1
option method=gear

op
let vtmp = v(vdda)
set vsup = "$&vtmp"
let vtmp = v(vdda)/2
set vhalf = "$&vtmp"

set iq_static_max = 0
set trip_offset_max = 0
set trip_margin_min = 1000
set vhigh_min = 10
set vlow_max = -10
set vhigh_load_min = 10
set vlow_load_max = -10
set duty_60 = 50
set duty_4 = 50
set delay_max = 0
set iq_max = 0

* static current in both input states, largest I
foreach state 1 2
  let high = $vsup
  let low = $vsup - 0.45
  alterparam inb=60u
  alterparam sw=0.45
  if $state = 1
    alterparam d1dc=$&high
    alterparam d2dc=$&low
  else
    alterparam d1dc=$&low
    alterparam d2dc=$&high
  end
  reset
  op
  let iq = -i(vdda)*1e6
  echo "iq_static_ua_state$state = $&iq"
  let worst = $iq_static_max
  if iq > worst
    set iq_static_max = "$&iq"
  end
end
echo "iq_static_ua = $iq_static_max"

* input capacitance of each drain at the crossing, less the 30 fF drain model
foreach side 1 2
  let cross = $vsup - 0.225
  alterparam inb=60u
  alterparam sw=0.45
  alterparam d1dc=$&cross
  alterparam d2dc=$&cross
  if $side = 1
    alterparam ac1=1
    alterparam ac2=0
  else
    alterparam ac1=0
    alterparam ac2=1
  end
  reset
  ac lin 1 1meg 1meg
  let cin = imag(-i(vd$side))/(2*pi*1e6)*1e15 - 30
  let cin_real = real(cin)
  echo "cin_ff_d$side = $&cin_real"
end
alterparam ac1=0
alterparam ac2=0

* trip point: D1 swept across the drain range with D2 held at the crossing
foreach case 1 2 3 4
  if $case = 1
    set s = 0.35
    set i = 15u
  end
  if $case = 2
    set s = 0.35
    set i = 60u
  end
  if $case = 3
    set s = 0.55
    set i = 15u
  end
  if $case = 4
    set s = 0.55
    set i = 60u
  end
  let cross = $vsup - $s/2
  alterparam inb=$i
  alterparam sw=$s
  alterparam d2dc=$&cross
  reset
  let lo = $vsup - $s
  let hi = $vsup
  dc vd1 $&lo $&hi 0.5m
  let trip = -1
  meas dc trip when v(clkosc)=$vhalf
  if trip < 0
    echo "trip_fail_case$case = 1"
  else
    let offset = (trip - $vsup + $s/2)*1000
    let margin_high = ($vsup - trip)*1000
    let margin_low = (trip - $vsup + $s)*1000
    echo "trip_offset_mv_case$case = $&offset"
    echo "trip_margin_high_mv_case$case = $&margin_high"
    echo "trip_margin_low_mv_case$case = $&margin_low"
    let size = abs(offset)
    let worst = $trip_offset_max
    if size > worst
      set trip_offset_max = "$&size"
    end
    let margin = margin_high
    if margin_low < margin
      let margin = margin_low
    end
    let worst = $trip_margin_min
    if margin < worst
      set trip_margin_min = "$&margin"
    end
  end
end
echo "trip_offset_mv = $trip_offset_max"
echo "trip_margin_mv = $trip_margin_min"


* switching at 60 MHz with 60 uA and at 4 MHz with 15 uA, three swings each
* CLKOSC is high while D2 is above D1, so each edge is timed from the crossing before it
foreach case 1 2 3 4 5 6
  if $case = 1
    set s = 0.45
    set p = 16.667n
    set i = 60u
    set tag = f60mhz_s45
  end
  if $case = 2
    set s = 0.35
    set p = 16.667n
    set i = 60u
    set tag = f60mhz_s35
  end
  if $case = 3
    set s = 0.55
    set p = 16.667n
    set i = 60u
    set tag = f60mhz_s55
  end
  if $case = 4
    set s = 0.45
    set p = 250n
    set i = 15u
    set tag = f4mhz_s45
  end
  if $case = 5
    set s = 0.35
    set p = 250n
    set i = 15u
    set tag = f4mhz_s35
  end
  if $case = 6
    set s = 0.55
    set p = 250n
    set i = 15u
    set tag = f4mhz_s55
  end
* the operating point takes the dc values, so match them to the pulses at time zero
  let high = $vsup
  let low = $vsup - $s
  alterparam d1dc=$&high
  alterparam d2dc=$&low
  alterparam sw=$s
  alterparam per=$p
  alterparam inb=$i
  reset
  let tstop = 3.6*$p
  let tmax = $p/2000
  tran $&tmax $&tstop 0 $&tmax

  let vdiff = v(d2) - v(d1)
  let x_rise = -1
  let clk_rise = -1
  let x_fall = -1
  let clk_fall = -1
  let x_rise2 = -1
  let clk_rise2 = -1
  meas tran x_rise when vdiff=0 rise=1 td=$p
  meas tran clk_rise when v(clkosc)=$vhalf rise=1 td=$&x_rise
  meas tran x_fall when vdiff=0 fall=1 td=$&x_rise
  meas tran clk_fall when v(clkosc)=$vhalf fall=1 td=$&x_fall
  meas tran x_rise2 when vdiff=0 rise=1 td=$&x_fall
  meas tran clk_rise2 when v(clkosc)=$vhalf rise=1 td=$&x_rise2
  if x_rise < 0 | clk_rise < 0 | x_fall < 0 | clk_fall < 0 | x_rise2 < 0 | clk_rise2 < 0
    echo "switch_fail_$tag = 1"
  else
    let duty = 100*(clk_fall - clk_rise)/(clk_rise2 - clk_rise)
    let delay_rise = (clk_rise - x_rise)*1e9
    let delay_fall = (clk_fall - x_fall)*1e9
    let t_high = (clk_rise + clk_fall)/2
    let t_low = (clk_fall + clk_rise2)/2
    let vhigh = -100
    let vlow = -100
    let vhigh_load = -100
    let vlow_load = -100
    let iavg = 1
    meas tran vhigh find v(clkosc) at=$&t_high
    meas tran vlow find v(clkosc) at=$&t_low
    meas tran vhigh_load find v(yload) at=$&t_low
    meas tran vlow_load find v(yload) at=$&t_high
    meas tran iavg avg i(vdda) from=$&clk_rise to=$&clk_rise2
    let iq = -iavg*1e6
    if vhigh < -50 | vlow < -50 | vhigh_load < -50 | vlow_load < -50 | iavg > 0.5
      echo "level_fail_$tag = 1"
    end
    echo "duty_pct_$tag = $&duty"
    echo "delay_rise_ns_$tag = $&delay_rise"
    echo "delay_fall_ns_$tag = $&delay_fall"
    echo "vhigh_v_$tag = $&vhigh"
    echo "vlow_v_$tag = $&vlow"
    echo "vhigh_load_v_$tag = $&vhigh_load"
    echo "vlow_load_v_$tag = $&vlow_load"
    echo "iq_ua_$tag = $&iq"
    let worst = $vhigh_min
    if vhigh < worst
      set vhigh_min = "$&vhigh"
    end
    let worst = $vlow_max
    if vlow > worst
      set vlow_max = "$&vlow"
    end
    let worst = $vhigh_load_min
    if vhigh_load < worst
      set vhigh_load_min = "$&vhigh_load"
    end
    let worst = $vlow_load_max
    if vlow_load > worst
      set vlow_load_max = "$&vlow_load"
    end
    let worst = $delay_max
    if delay_rise > worst
      set delay_max = "$&delay_rise"
    end
    let worst = $delay_max
    if delay_fall > worst
      set delay_max = "$&delay_fall"
    end
    if $case < 4
      let worst = $duty_60
      if abs(duty - 50) > abs(worst - 50)
        set duty_60 = "$&duty"
      end
      let worst = $iq_max
      if iq > worst
        set iq_max = "$&iq"
      end
    else
      let worst = $duty_4
      if abs(duty - 50) > abs(worst - 50)
        set duty_4 = "$&duty"
      end
    end
  end
end
echo "vhigh_v = $vhigh_min"
echo "vlow_v = $vlow_max"
echo "vhigh_load_v = $vhigh_load_min"
echo "vlow_load_v = $vlow_load_max"
echo "duty_pct_60mhz = $duty_60"
echo "duty_pct_4mhz = $duty_4"
echo "delay_ns = $delay_max"
echo "iq_ua = $iq_max"


* power-down: EN falls at 20 ns, drains idle at VDDA, NB still alive
let high = $vsup
alterparam d1dc=$&high
alterparam d2dc=$&high
alterparam sw=0
alterparam per=250n
alterparam inb=60u
alterparam t_off=20n
reset
tran 100p 600n 0 1n
let ipd = 1
let vclk_pd = -1
meas tran ipd avg i(vdda) from=400n to=600n
meas tran vclk_pd find v(clkosc) at=590n
if ipd > 0.5 | vclk_pd < -0.5
  echo "powerdown_fail = 1"
else
  let pd = -ipd*1e6
  echo "pd_ua = $&pd"
  echo "clkosc_pd_v = $&vclk_pd"
end
.endc
.end
