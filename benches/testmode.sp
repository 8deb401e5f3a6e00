* testmode: 16 times the TP frequency with VFORCE at 1.0 V against CLKOSC with VIN at 1.0 V
.include $ROOT/spice/vco.spice
.include $ROOT/spice/converter.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
* VIN and VFORCE each sit elsewhere while the other path is measured, so a mux fault shows
vin vin_src 0 pwl(0 0.7 6u 0.7 6.01u 1.0)
rin vin_src vin 10k
vforce vforce_src 0 pwl(0 1.0 6u 1.0 6.01u 1.3)
rforce vforce_src vforce 1k
vrefclk refclk_src 0 pulse(0 {vdd_digital} 100n 1n 1n 124n 250n)
rrefclk refclk_src refclk 50
ven en_src 0 pwl(0 0 50n 0 51n {vdd_digital})
ren en_src en 50
vtm tm_src 0 pwl(0 {vdd_digital} 6u {vdd_digital} 6.001u 0)
rtm tm_src tm 50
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 12u
wrdata testmode.txt v(tp) v(xdut.clkosc)
.endc
.end
