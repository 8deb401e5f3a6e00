* ptat_startup: VG's wake with TSEL high, from the power-down operating point and after a short EN low pulse
* ptat drives VG through input_mux into the V-I converter, VG's real load. There is no .ic, so the
* transient starts from the power-down operating point.

.param t_wake=100n t_high=8u t_low=50n
.param t_fall={t_wake+t_high} t_rise={t_fall+t_low} t_stop={t_rise+t_high}
.csparam t_stop={t_stop}

vdda vdda 0 {vdd}
vptat_supply vdda_ptat 0 {vdd}
vdig vdig 0 {vdd_digital}

* The EN low pulse is 50 ns: shorter than the kick capacitor takes to recharge through the enable
* inverter and than r2_top takes to fall through R2, so the second wake starts half reset.
ven en 0 pwl(0 0 {t_wake} 0 {t_wake+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0 {t_rise} 0 {t_rise+1n} {vdd})

* the other inputs away from VPTAT
vin vin_source 0 0.7
rin vin_source vin 10k
vforce vforce_source 0 1.3
rforce vforce_source vforce 1k
vtsel tsel 0 {vdd}
vtm tm 0 0

xptat vdda_ptat 0 en vptat ptat
xmux vdda 0 vin vforce vptat en tm tsel vg input_mux
cwire_vg vg 0 10f
xvi vdda 0 vg en nb vi_converter

* NB loaded as in the V-I converter's block bench: the tail mirror's diode and its hold switch
xtail1 nb nb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
xtail2 nb nb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
xtail3 nb nb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
xtail4 nb nb 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
xinv en 0 0 vdig vdig en_n sky130_fd_sc_hd__inv_1
xhold nb en_n 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='0.29' as='0.29' pd='2.58' ps='2.58'

* a 1 mV band on a 1 V node
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 5 ns step moved the settle time by 2 ns against a 1 ns step at tt, for a quarter of the CPU
tran 5n $&t_stop
wrdata ptat_startup.txt v(vg) v(vptat) v(en) i(vptat_supply)
.endc
.end
