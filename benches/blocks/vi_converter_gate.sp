vi_converter PMOS gate capacitance, device quantities, run only with --schematic

* supplies
Vdda vdda 0 dc {vdd}
Vss vss 0 0
Vdig vdig 0 dc {vdd}

* midscale input through the mux switch
Vsense sense 0 dc 1.0
Rsense sense mux 10k
Rmux mux vg 1k
Ven en 0 dc {vdd}

Xdut vdda vss vg en nb vi_converter

* tail mirror input
Xtail1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
Xtail2 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
Xtail3 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'
Xtail4 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)'

.control
set num_threads=1
set noaskquit

* The extraction splits and renames these devices, so the sum exists only in the schematic.
op
let pmos_cap = 1e12 * (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[cgg])
echo "pmos_gate_pf = $&pmos_cap"
.endc

.end
