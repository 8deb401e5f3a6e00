v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=VG}
C {ipin.sym} 0 120 0 0 {name=p4 lab=EN}
C {opin.sym} 0 160 0 0 {name=p5 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MI2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 520 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 220 490 0 0 {name=l2 lab=enable_n}
C {lab_pin.sym} 220 550 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l4 lab=VSS}
T {enable inverter, sized to drive MH in a few ns} 260 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MI1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 220 370 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 220 430 0 0 {name=l7 lab=enable_n}
C {lab_pin.sym} 220 400 0 0 {name=l8 lab=VDDA}
T {twice MI2 for a balanced edge} 260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MH W=60 L=0.25 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l9 lab=enable_n}
C {lab_pin.sym} 720 70 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=switched_supply}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=VDDA}
T {mirror supply switch, about 10 mV drop at 90 uA at ss, -20 C. L=0.25 because the 0.15 bin leaks 44 nA/um at ff, 85 C} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l13 lab=enable_n}
C {lab_pin.sym} 1520 70 0 0 {name=l14 lab=switched_supply}
C {lab_pin.sym} 1520 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=VSS}
T {clamps the mirror supply in power-down} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l17 lab=enable_n}
C {lab_pin.sym} 1520 270 0 0 {name=l18 lab=mirror_gate}
C {lab_pin.sym} 1520 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l20 lab=VSS}
T {clamps the mirror gate in power-down} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l21 lab=enable_n}
C {lab_pin.sym} 1520 470 0 0 {name=l22 lab=cascode_in}
C {lab_pin.sym} 1520 530 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 500 0 0 {name=l24 lab=VSS}
T {clamps the cascode nodes in power-down} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l25 lab=enable_n}
C {lab_pin.sym} 1520 670 0 0 {name=l26 lab=cascode_out}
C {lab_pin.sym} 1520 730 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1520 700 0 0 {name=l28 lab=VSS}
T {as MD3} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MP1 W=140 L=1.5 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=mirror_gate}
C {lab_pin.sym} 620 270 0 0 {name=l30 lab=switched_supply}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=cascode_in}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=VDDA}
T {wide and short for a low VSG at ss, -20 C. 210 um2 gives about 1.1% sigma, within 2 pF of gate} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 420 0 0 {name=MC1 W=160 L=0.35 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 420 0 0 {name=l33 lab=mirror_gate}
C {lab_pin.sym} 620 390 0 0 {name=l34 lab=cascode_in}
C {lab_pin.sym} 620 450 0 0 {name=l35 lab=mirror_gate}
C {lab_pin.sym} 620 420 0 0 {name=l36 lab=VDDA}
T {lower VSG than MP1, so MP1 stays saturated with no bias} 660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MP2 W=140 L=1.5 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l37 lab=mirror_gate}
C {lab_pin.sym} 1020 270 0 0 {name=l38 lab=switched_supply}
C {lab_pin.sym} 1020 330 0 0 {name=l39 lab=cascode_out}
C {lab_pin.sym} 1020 300 0 0 {name=l40 lab=VDDA}
T {matches MP1} 1060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 420 0 0 {name=MC2 W=160 L=0.35 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l41 lab=mirror_gate}
C {lab_pin.sym} 1020 390 0 0 {name=l42 lab=cascode_out}
C {lab_pin.sym} 1020 450 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 1020 420 0 0 {name=l44 lab=VDDA}
T {matches MC1. Holds MP2 drain at MP1 drain across VDDA} 1060 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MN1 W=40 L=4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l45 lab=VG}
C {lab_pin.sym} 620 570 0 0 {name=l46 lab=mirror_gate}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=input_source}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=VSS}
T {moderate inversion. Wider lowers INL, narrower raises the ratio at ff, 85 C} 660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 620 740 0 0 {name=R1a L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 620 710 0 0 {name=lr1 lab=input_source}
C {lab_pin.sym} 620 770 0 0 {name=lr2 lab=r1_1}
C {lab_pin.sym} 600 740 0 0 {name=lr3 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 740 0 0 {name=R1b L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 700 710 0 0 {name=lr4 lab=r1_1}
C {lab_pin.sym} 700 770 0 0 {name=lr5 lab=r1_2}
C {lab_pin.sym} 680 740 0 0 {name=lr6 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 740 0 0 {name=R1c L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 780 710 0 0 {name=lr7 lab=r1_2}
C {lab_pin.sym} 780 770 0 0 {name=lr8 lab=r1_3}
C {lab_pin.sym} 760 740 0 0 {name=lr9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 860 740 0 0 {name=R1d L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 860 710 0 0 {name=lr10 lab=r1_3}
C {lab_pin.sym} 860 770 0 0 {name=lr11 lab=r1_4}
C {lab_pin.sym} 840 740 0 0 {name=lr12 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 940 740 0 0 {name=R1e L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 940 710 0 0 {name=lr13 lab=r1_4}
C {lab_pin.sym} 940 770 0 0 {name=lr14 lab=r1_5}
C {lab_pin.sym} 920 740 0 0 {name=lr15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 740 0 0 {name=R1f L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 710 0 0 {name=lr16 lab=r1_5}
C {lab_pin.sym} 1020 770 0 0 {name=lr17 lab=r1_6}
C {lab_pin.sym} 1000 740 0 0 {name=lr18 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 740 0 0 {name=R1g L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 710 0 0 {name=lr19 lab=r1_6}
C {lab_pin.sym} 1100 770 0 0 {name=lr20 lab=r1_7}
C {lab_pin.sym} 1080 740 0 0 {name=lr21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1180 740 0 0 {name=R1h L=12.68 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 710 0 0 {name=lr22 lab=r1_7}
C {lab_pin.sym} 1180 770 0 0 {name=lr23 lab=VSS}
C {lab_pin.sym} 1160 740 0 0 {name=lr24 lab=VSS}
T {about 12.6 kohm for 46 uA at 1.3 V and tt. Each segment carries its own heads, so eight segments of 12.68 um equal one of 110 um. The 2.85 um width keeps its mismatch near 0.2%} 620 800 0 0 0.2 0.2 {}
