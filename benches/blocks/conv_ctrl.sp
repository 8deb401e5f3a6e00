conv_ctrl development bench
* The vco below is a pulse stand-in for development only, not the real oscillator.

.include $ROOT/spice/converter.spice

.param fosc=30e6
.param tosc_start=1.2u

* stand-in oscillator
.subckt vco VDDA VSS VIN VFORCE EN TM CLKOSC TSEL
vosc osc VSS pulse(0 {vdd} {tosc_start} 0.3n 0.3n {0.5/fosc-0.3n} {1/fosc})
rosc osc CLKOSC 200
.ends vco

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd_digital}
vin VIN 0 1.0
vforce VFORCE 0 0

* inputs through 50 ohm, with EN, TM and WSEL edges clear of the REFCLK edges
vrefclk refclk_s 0 pulse(0 {vdd_digital} 0 1n 1n 124n 250n)
ven en_s 0 pwl(0 0 1.1u 0 1.101u {vdd_digital})
vtm tm_s 0 pwl(0 0 20.1u 0 20.101u {vdd_digital})
vwsel1 wsel1_s 0 0
vwsel0 wsel0_s 0 pwl(0 0 26.1u 0 26.101u {vdd_digital})
rrefclk refclk_s REFCLK 50
ren en_s EN 50
rtm tm_s TM 50
rwsel1 wsel1_s WSEL1 50
rwsel0 wsel0_s WSEL0 50

* trim codes, CONT and TSEL on VSS, so COUNT is the raw count of single conversions of VIN
xdut VDDA VDDD 0 VIN VFORCE REFCLK EN TM WSEL1 WSEL0 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6
+ COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE TP
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 SEQ1 SEQ0 0 converter

* pin loads
ccount11 COUNT11 0 20f
ccount10 COUNT10 0 20f
ccount9 COUNT9 0 20f
ccount8 COUNT8 0 20f
ccount7 COUNT7 0 20f
ccount6 COUNT6 0 20f
ccount5 COUNT5 0 20f
ccount4 COUNT4 0 20f
ccount3 COUNT3 0 20f
ccount2 COUNT2 0 20f
ccount1 COUNT1 0 20f
ccount0 COUNT0 0 20f
cdone DONE 0 20f
cseq1 SEQ1 0 20f
cseq0 SEQ0 0 20f
ctp TP 0 1p

.control
set num_threads=1
tran 0.1n 62u 0 0.5n

let half = v(vddd)[0] / 2
set half = "$&half"

* A failed meas keeps the old value, so every result starts at -1.
let t_en = -1
let t_tm = -1
let t_wsel = -1
let t_open = -1
let t_done = -1
let t_drop = -1
let tp_idle = -1
let tp_span = -1
let t_close = -1
let t_reopen = -1
let t_done2 = -1

* first conversion, WSEL 00 and TM low
meas tran t_en when v(en)=$half rise=1
meas tran t_open when v(xdut.window)=$half rise=1
meas tran t_done when v(done)=$half rise=1
meas tran tp_idle max v(tp) from=2u to=19u

* TM rises: DONE drops and TP runs, eight periods measured
meas tran t_tm when v(tm)=$half rise=1
meas tran t_drop when v(done)=$half fall=1 td=20u
meas tran tp_span trig v(tp) val=$half td=21.5u rise=1 targ v(tp) val=$half td=21.5u rise=9

* WSEL 01 restarts with a 32 us window
meas tran t_wsel when v(wsel0)=$half rise=1
meas tran t_close when v(xdut.window)=$half fall=1 td=26u
meas tran t_reopen when v(xdut.window)=$half rise=1 td=26u
meas tran t_done2 when v(done)=$half rise=1 td=26u

* COUNT read 100 ns after each DONE
let count = 0
let count_restart = 0
let count_failed = 0
let weight = 1
foreach pin count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  let level = -1
  let t_read = t_done + 100e-9
  meas tran level find v($pin) at=$&t_read
  let count_failed = count_failed + (level lt -0.5)
  let count = count + weight * (level gt half)
  let level = -1
  let t_read = t_done2 + 100e-9
  meas tran level find v($pin) at=$&t_read
  let count_failed = count_failed + (level lt -0.5)
  let count_restart = count_restart + weight * (level gt half)
  let weight = 2 * weight
end

* results
if t_en gt 0 & t_done gt 0 & count_failed eq 0
  echo "count = $&count"
  echo "count_restart = $&count_restart"
else
  echo "count: measure failed"
end
if t_en gt 0 & t_done gt 0
  let done_us = (t_done - t_en) / 1e-6
  echo "done_us = $&done_us"
else
  echo "done_us: measure failed"
end
if t_en gt 0 & t_open gt 0
  let window_open_us = (t_open - t_en) / 1e-6
  echo "window_open_us = $&window_open_us"
else
  echo "window_open_us: measure failed"
end
if tp_idle gt -0.5
  echo "tp_idle_max_v = $&tp_idle"
else
  echo "tp_idle_max_v: measure failed"
end
if tp_span gt 0
  let tp_mhz = 8 / tp_span / 1e6
  echo "tp_mhz = $&tp_mhz"
else
  echo "tp_mhz: measure failed"
end
if t_tm gt 0 & t_drop gt 0
  let done_drop_us = (t_drop - t_tm) / 1e-6
  echo "done_drop_us = $&done_drop_us"
else
  echo "done_drop_us: measure failed"
end
if t_wsel gt 0 & t_close gt 0 & t_reopen gt t_close & t_done2 gt 0
  let window_close_us = (t_close - t_wsel) / 1e-6
  let window_reopen_us = (t_reopen - t_wsel) / 1e-6
  let done_restart_us = (t_done2 - t_wsel) / 1e-6
  echo "window_close_us = $&window_close_us"
  echo "window_reopen_us = $&window_reopen_us"
  echo "done_restart_us = $&done_restart_us"
else
  echo "restart: measure failed"
end
.endc

.end
