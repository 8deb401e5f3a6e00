* conversion: three 16 us conversions at 0.7, 1.0 and 1.3 V, whole circuit with the logic in d_cosim
.include $ROOT/spice/vco.spice
.include $ROOT/spice/converter.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 pwl(0 0.7 21.7u 0.7 21.8u 1.0 43.7u 1.0 43.8u 1.3)
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
vrefclk refclk_src 0 pulse(0 {vdd_digital} 100n 1n 1n 124n 250n)
rrefclk refclk_src refclk 50
* EN stays high 21.5 us: at 0.7 V and ss_cold the window opens 2.5 us after EN and DONE
* follows its close by about 1 us
ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd_digital} 21.6u {vdd_digital} 21.601u 0
+ 22.1u 0 22.101u {vdd_digital} 43.6u {vdd_digital} 43.601u 0
+ 44.1u 0 44.101u {vdd_digital} 65.6u {vdd_digital} 65.601u 0)
ren en_src en 50
rtm tm 0 50
rwsel1 wsel1 0 50
rwsel0 wsel0 0 50

* trim codes, CONT and TSEL on VSS, so COUNT is the raw count of single conversions
xdut vdda vddd 0 vin vforce refclk en tm wsel1 wsel0 count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 done tp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 seq1 seq0 0 converter
ctp tp 0 1p
ccount11 count11 0 20f
ccount10 count10 0 20f
ccount9 count9 0 20f
ccount8 count8 0 20f
ccount7 count7 0 20f
ccount6 count6 0 20f
ccount5 count5 0 20f
ccount4 count4 0 20f
ccount3 count3 0 20f
ccount2 count2 0 20f
ccount1 count1 0 20f
ccount0 count0 0 20f
cdone done 0 20f
cseq1 seq1 0 20f
cseq0 seq0 0 20f

* The simulated oscillator runs fast by about the square of the maximum step (at 1.3 V and tt,
* +0.11% at 0.2 ns and +0.68% at 0.5 ns against 0.05 ns). A longer step moves the counts, so it
* stays at 0.2 ns. KLU and the short save list leave every count and frequency as they were.
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.window) v(xdut.clkosc) v(done) v(vddd)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 0.2n 65.7u 0 0.2n
wrdata conversion.txt v(en) v(xdut.window) v(xdut.clkosc) v(done) v(vddd)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
