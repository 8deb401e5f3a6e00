* continuous: three back-to-back 16 us windows at 1.0 V, whole circuit with the logic in d_cosim
.include $ROOT/spice/vco.spice
.include $ROOT/spice/converter.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_digital}
vin vin_src 0 1.0
rin vin_src vin 10k
vforce vforce_src 0 1.0
rforce vforce_src vforce 1k
vrefclk refclk_src 0 pulse(0 {vdd_digital} 100n 1n 1n 124n 250n)
rrefclk refclk_src refclk 50
ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd_digital})
ren en_src en 50
rtm tm 0 50
rwsel1 wsel1 0 50
rwsel0 wsel0 0 50
rcont cont vddd 50

* trim codes and TSEL on VSS, so COUNT is the raw difference of the wrapping counter's samples
xdut vdda vddd 0 vin vforce refclk en tm wsel1 wsel0 count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 done tp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cont seq1 seq0 0 converter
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

* At 1.0 V and tt the first boundary comes 1.5 us after EN and each COUNT 1.0 to 1.25 us
* after its boundary, so the run stops 0.5 us after the latest the third COUNT can come.
* The step stays at 0.2 ns as in the conversion bench, since a longer one moves the counts.
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.window) v(refclk) v(xdut.clkosc) v(done) v(seq1) v(seq0) v(vddd)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 0.2n 51.35u 0 0.2n
wrdata continuous.txt v(xdut.window) v(refclk) v(xdut.clkosc) v(done) v(seq1) v(seq0) v(vddd)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6)
+ v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
