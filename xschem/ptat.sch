v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT voltage: VPTAT = (R2/R1) (kT/q ln 8 + Vos), R2/R1 = 17, buffered onto the VPTAT pin} 0 -200 0 0 0.4 0.4 {}
T {Power-down: mirror_gate at VDDA, the emitters, bias_n and VPTAT at VSS, start precharged high.
EN rising: enable_n pulls mirror_gate down through MC, enable_d lifts both emitters through CLA and CLB,
and MS1 pulls mirror_gate until r2_top opens MS2, which discharges start for good.} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=EN}
C {opin.sym} 0 120 0 0 {name=p4 lab=VPTAT}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MA W=4 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 lab=mirror_gate}
C {lab_pin.sym} 320 70 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 320 130 0 0 {name=l3 lab=emitter_unit}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=VDDA}
T {legs: lvt for headroom at 1.62 V, 64 um2 for about 1% between legs} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 100 0 0 {name=MB W=4 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 100 0 0 {name=l5 lab=mirror_gate}
C {lab_pin.sym} 560 70 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 560 130 0 0 {name=l7 lab=bank_top}
C {lab_pin.sym} 560 100 0 0 {name=l8 lab=VDDA}
T {matches MA} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 100 0 0 {name=MR W=4 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 100 0 0 {name=l9 lab=mirror_gate}
C {lab_pin.sym} 800 70 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 800 130 0 0 {name=l11 lab=r2_top}
C {lab_pin.sym} 800 100 0 0 {name=l12 lab=VDDA}
T {matches MA} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 100 0 0 {name=MD W=4 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l13 lab=mirror_gate}
C {lab_pin.sym} 1040 70 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 1040 130 0 0 {name=l15 lab=bias_n}
C {lab_pin.sym} 1040 100 0 0 {name=l16 lab=VDDA}
T {NMOS bias, one unit} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 100 0 0 {name=MC W=24 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 100 0 0 {name=l17 lab=mirror_gate}
C {lab_pin.sym} 1280 70 0 0 {name=l18 lab=enable_n}
C {lab_pin.sym} 1280 130 0 0 {name=l19 lab=enable_n}
C {lab_pin.sym} 1280 100 0 0 {name=l20 lab=VSS}
T {enable_n falls at wake and pulls mirror_gate near its operating point; in operation the dominant pole of the loop} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=ND W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l21 lab=bias_n}
C {lab_pin.sym} 1520 70 0 0 {name=l22 lab=bias_n}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=VSS}
T {weak inversion, so that RT limits the tail} 1540 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MN1 W=32 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l25 lab=bank_top}
C {lab_pin.sym} 320 470 0 0 {name=l26 lab=amp_load}
C {lab_pin.sym} 320 530 0 0 {name=l27 lab=amp_tail}
C {lab_pin.sym} 320 500 0 0 {name=l28 lab=VSS}
T {forcing pair: 256 um2 of standard NMOS, about 0.3 mV sigma} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 500 0 0 {name=MN2 W=32 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 500 0 0 {name=l29 lab=emitter_unit}
C {lab_pin.sym} 560 470 0 0 {name=l30 lab=mirror_gate}
C {lab_pin.sym} 560 530 0 0 {name=l31 lab=amp_tail}
C {lab_pin.sym} 560 500 0 0 {name=l32 lab=VSS}
T {matches MN1} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 500 0 0 {name=ML1 W=8 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 500 0 0 {name=l33 lab=amp_load}
C {lab_pin.sym} 800 470 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 800 530 0 0 {name=l35 lab=amp_load}
C {lab_pin.sym} 800 500 0 0 {name=l36 lab=VDDA}
T {standard threshold and long, so that the loads add less offset than the pair} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 500 0 0 {name=ML2 W=8 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 500 0 0 {name=l37 lab=amp_load}
C {lab_pin.sym} 1040 470 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 1040 530 0 0 {name=l39 lab=mirror_gate}
C {lab_pin.sym} 1040 500 0 0 {name=l40 lab=VDDA}
T {matches ML1} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 500 0 0 {name=MT W=128 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 500 0 0 {name=l41 lab=bias_n}
C {lab_pin.sym} 1280 470 0 0 {name=l42 lab=amp_tail}
C {lab_pin.sym} 1280 530 0 0 {name=l43 lab=tail_source}
C {lab_pin.sym} 1280 500 0 0 {name=l44 lab=VSS}
T {about 2.2 uA; with RT it grows only logarithmically with the mirror current, so the loads can always supply it} 1300 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MBN1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l45 lab=r2_top}
C {lab_pin.sym} 320 870 0 0 {name=l46 lab=buffer_load}
C {lab_pin.sym} 320 930 0 0 {name=l47 lab=buffer_tail}
C {lab_pin.sym} 320 900 0 0 {name=l48 lab=VSS}
T {L=4 against DIBL as the supply moves; small, since its offset is not multiplied by R2/R1} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 900 0 0 {name=MBN2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 900 0 0 {name=l49 lab=VPTAT}
C {lab_pin.sym} 560 870 0 0 {name=l50 lab=VPTAT}
C {lab_pin.sym} 560 930 0 0 {name=l51 lab=buffer_tail}
C {lab_pin.sym} 560 900 0 0 {name=l52 lab=VSS}
T {matches MBN1} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=MBP1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 900 0 0 {name=l53 lab=buffer_load}
C {lab_pin.sym} 800 870 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 800 930 0 0 {name=l55 lab=buffer_load}
C {lab_pin.sym} 800 900 0 0 {name=l56 lab=VDDA}
T {lvt, so that the pair keeps its drain voltage at 1.62 V; long for the supply figure} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 900 0 0 {name=MBP2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 900 0 0 {name=l57 lab=buffer_load}
C {lab_pin.sym} 1040 870 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1040 930 0 0 {name=l59 lab=VPTAT}
C {lab_pin.sym} 1040 900 0 0 {name=l60 lab=VDDA}
T {matches MBP1} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=MBT W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 900 0 0 {name=l61 lab=bias_n}
C {lab_pin.sym} 1280 870 0 0 {name=l62 lab=buffer_tail}
C {lab_pin.sym} 1280 930 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 900 0 0 {name=l64 lab=VSS}
T {about 1 uA, so that VG slews up from 0 V in about a microsecond} 1300 840 0 0 0.2 0.2 {}

C {sky130_fd_pr/pnp_05v5.sym} 300 1300 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 280 1300 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 320 1270 0 0 {name=l67 lab=emitter_unit}
T {unit} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 540 1300 0 0 {name=QB1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1330 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 520 1300 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 560 1270 0 0 {name=l70 lab=bank_emitter}
T {bank of eight separate instances, drawn 3x3 around QA} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 780 1300 0 0 {name=QB2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1330 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 760 1300 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 800 1270 0 0 {name=l73 lab=bank_emitter}
C {sky130_fd_pr/pnp_05v5.sym} 1020 1300 0 0 {name=QB3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1000 1300 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1040 1270 0 0 {name=l76 lab=bank_emitter}
C {sky130_fd_pr/pnp_05v5.sym} 1260 1300 0 0 {name=QB4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1240 1300 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1280 1270 0 0 {name=l79 lab=bank_emitter}
C {sky130_fd_pr/pnp_05v5.sym} 1500 1300 0 0 {name=QB5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1480 1300 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1520 1270 0 0 {name=l82 lab=bank_emitter}
C {sky130_fd_pr/pnp_05v5.sym} 1740 1300 0 0 {name=QB6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1330 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1720 1300 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1760 1270 0 0 {name=l85 lab=bank_emitter}
C {sky130_fd_pr/pnp_05v5.sym} 1980 1300 0 0 {name=QB7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1330 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1960 1300 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2000 1270 0 0 {name=l88 lab=bank_emitter}
C {sky130_fd_pr/pnp_05v5.sym} 2220 1300 0 0 {name=QB8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1330 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2200 1300 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2240 1270 0 0 {name=l91 lab=bank_emitter}

C {sky130_fd_pr/res_high_po_0p69.sym} 300 1700 0 0 {name=R11 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1670 0 0 {name=l92 lab=bank_top}
C {lab_pin.sym} 300 1730 0 0 {name=l93 lab=r1_1}
C {lab_pin.sym} 280 1700 0 0 {name=l94 lab=VSS}
T {R1: 2 segments, R2: 34 of the same 27 kohm unit, to be interleaved} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 1700 0 0 {name=R12 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 1670 0 0 {name=l95 lab=r1_1}
C {lab_pin.sym} 540 1730 0 0 {name=l96 lab=bank_emitter}
C {lab_pin.sym} 520 1700 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 1700 0 0 {name=RT1 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 1670 0 0 {name=l98 lab=tail_source}
C {lab_pin.sym} 780 1730 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 760 1700 0 0 {name=l100 lab=VSS}
T {one more unit} 820 1640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 300 2100 0 0 {name=R21 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 2070 0 0 {name=l101 lab=r2_top}
C {lab_pin.sym} 300 2130 0 0 {name=l102 lab=r2_1}
C {lab_pin.sym} 280 2100 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 2100 0 0 {name=R22 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 2070 0 0 {name=l104 lab=r2_1}
C {lab_pin.sym} 540 2130 0 0 {name=l105 lab=r2_2}
C {lab_pin.sym} 520 2100 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 2100 0 0 {name=R23 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 2070 0 0 {name=l107 lab=r2_2}
C {lab_pin.sym} 780 2130 0 0 {name=l108 lab=r2_3}
C {lab_pin.sym} 760 2100 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 2100 0 0 {name=R24 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 2070 0 0 {name=l110 lab=r2_3}
C {lab_pin.sym} 1020 2130 0 0 {name=l111 lab=r2_4}
C {lab_pin.sym} 1000 2100 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 2100 0 0 {name=R25 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2070 0 0 {name=l113 lab=r2_4}
C {lab_pin.sym} 1260 2130 0 0 {name=l114 lab=r2_5}
C {lab_pin.sym} 1240 2100 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 2100 0 0 {name=R26 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2070 0 0 {name=l116 lab=r2_5}
C {lab_pin.sym} 1500 2130 0 0 {name=l117 lab=r2_6}
C {lab_pin.sym} 1480 2100 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1740 2100 0 0 {name=R27 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 2070 0 0 {name=l119 lab=r2_6}
C {lab_pin.sym} 1740 2130 0 0 {name=l120 lab=r2_7}
C {lab_pin.sym} 1720 2100 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1980 2100 0 0 {name=R28 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 2070 0 0 {name=l122 lab=r2_7}
C {lab_pin.sym} 1980 2130 0 0 {name=l123 lab=r2_8}
C {lab_pin.sym} 1960 2100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2220 2100 0 0 {name=R29 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 2070 0 0 {name=l125 lab=r2_8}
C {lab_pin.sym} 2220 2130 0 0 {name=l126 lab=r2_9}
C {lab_pin.sym} 2200 2100 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2460 2100 0 0 {name=R210 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2460 2070 0 0 {name=l128 lab=r2_9}
C {lab_pin.sym} 2460 2130 0 0 {name=l129 lab=r2_10}
C {lab_pin.sym} 2440 2100 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 2100 0 0 {name=R211 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 2070 0 0 {name=l131 lab=r2_10}
C {lab_pin.sym} 2700 2130 0 0 {name=l132 lab=r2_11}
C {lab_pin.sym} 2680 2100 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2940 2100 0 0 {name=R212 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2070 0 0 {name=l134 lab=r2_11}
C {lab_pin.sym} 2940 2130 0 0 {name=l135 lab=r2_12}
C {lab_pin.sym} 2920 2100 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 2300 0 0 {name=R213 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 2270 0 0 {name=l137 lab=r2_12}
C {lab_pin.sym} 300 2330 0 0 {name=l138 lab=r2_13}
C {lab_pin.sym} 280 2300 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 2300 0 0 {name=R214 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 2270 0 0 {name=l140 lab=r2_13}
C {lab_pin.sym} 540 2330 0 0 {name=l141 lab=r2_14}
C {lab_pin.sym} 520 2300 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 2300 0 0 {name=R215 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 2270 0 0 {name=l143 lab=r2_14}
C {lab_pin.sym} 780 2330 0 0 {name=l144 lab=r2_15}
C {lab_pin.sym} 760 2300 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 2300 0 0 {name=R216 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 2270 0 0 {name=l146 lab=r2_15}
C {lab_pin.sym} 1020 2330 0 0 {name=l147 lab=r2_16}
C {lab_pin.sym} 1000 2300 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 2300 0 0 {name=R217 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2270 0 0 {name=l149 lab=r2_16}
C {lab_pin.sym} 1260 2330 0 0 {name=l150 lab=r2_17}
C {lab_pin.sym} 1240 2300 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 2300 0 0 {name=R218 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2270 0 0 {name=l152 lab=r2_17}
C {lab_pin.sym} 1500 2330 0 0 {name=l153 lab=r2_18}
C {lab_pin.sym} 1480 2300 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1740 2300 0 0 {name=R219 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 2270 0 0 {name=l155 lab=r2_18}
C {lab_pin.sym} 1740 2330 0 0 {name=l156 lab=r2_19}
C {lab_pin.sym} 1720 2300 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1980 2300 0 0 {name=R220 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 2270 0 0 {name=l158 lab=r2_19}
C {lab_pin.sym} 1980 2330 0 0 {name=l159 lab=r2_20}
C {lab_pin.sym} 1960 2300 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2220 2300 0 0 {name=R221 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 2270 0 0 {name=l161 lab=r2_20}
C {lab_pin.sym} 2220 2330 0 0 {name=l162 lab=r2_21}
C {lab_pin.sym} 2200 2300 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2460 2300 0 0 {name=R222 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2460 2270 0 0 {name=l164 lab=r2_21}
C {lab_pin.sym} 2460 2330 0 0 {name=l165 lab=r2_22}
C {lab_pin.sym} 2440 2300 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 2300 0 0 {name=R223 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 2270 0 0 {name=l167 lab=r2_22}
C {lab_pin.sym} 2700 2330 0 0 {name=l168 lab=r2_23}
C {lab_pin.sym} 2680 2300 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2940 2300 0 0 {name=R224 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2940 2270 0 0 {name=l170 lab=r2_23}
C {lab_pin.sym} 2940 2330 0 0 {name=l171 lab=r2_24}
C {lab_pin.sym} 2920 2300 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 2500 0 0 {name=R225 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 2470 0 0 {name=l173 lab=r2_24}
C {lab_pin.sym} 300 2530 0 0 {name=l174 lab=r2_25}
C {lab_pin.sym} 280 2500 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 2500 0 0 {name=R226 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 2470 0 0 {name=l176 lab=r2_25}
C {lab_pin.sym} 540 2530 0 0 {name=l177 lab=r2_26}
C {lab_pin.sym} 520 2500 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 2500 0 0 {name=R227 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 2470 0 0 {name=l179 lab=r2_26}
C {lab_pin.sym} 780 2530 0 0 {name=l180 lab=r2_27}
C {lab_pin.sym} 760 2500 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1020 2500 0 0 {name=R228 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 2470 0 0 {name=l182 lab=r2_27}
C {lab_pin.sym} 1020 2530 0 0 {name=l183 lab=r2_28}
C {lab_pin.sym} 1000 2500 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 2500 0 0 {name=R229 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2470 0 0 {name=l185 lab=r2_28}
C {lab_pin.sym} 1260 2530 0 0 {name=l186 lab=r2_29}
C {lab_pin.sym} 1240 2500 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 2500 0 0 {name=R230 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2470 0 0 {name=l188 lab=r2_29}
C {lab_pin.sym} 1500 2530 0 0 {name=l189 lab=r2_30}
C {lab_pin.sym} 1480 2500 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1740 2500 0 0 {name=R231 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 2470 0 0 {name=l191 lab=r2_30}
C {lab_pin.sym} 1740 2530 0 0 {name=l192 lab=r2_31}
C {lab_pin.sym} 1720 2500 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1980 2500 0 0 {name=R232 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 2470 0 0 {name=l194 lab=r2_31}
C {lab_pin.sym} 1980 2530 0 0 {name=l195 lab=r2_32}
C {lab_pin.sym} 1960 2500 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2220 2500 0 0 {name=R233 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 2470 0 0 {name=l197 lab=r2_32}
C {lab_pin.sym} 2220 2530 0 0 {name=l198 lab=r2_33}
C {lab_pin.sym} 2200 2500 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2460 2500 0 0 {name=R234 L=58 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2460 2470 0 0 {name=l200 lab=r2_33}
C {lab_pin.sym} 2460 2530 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2440 2500 0 0 {name=l202 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 2900 0 0 {name=MEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2900 0 0 {name=l203 lab=EN}
C {lab_pin.sym} 320 2870 0 0 {name=l204 lab=VDDA}
C {lab_pin.sym} 320 2930 0 0 {name=l205 lab=enable_n}
C {lab_pin.sym} 320 2900 0 0 {name=l206 lab=VDDA}
T {minimum size} 340 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2900 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2900 0 0 {name=l207 lab=EN}
C {lab_pin.sym} 560 2870 0 0 {name=l208 lab=enable_n}
C {lab_pin.sym} 560 2930 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 560 2900 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 2900 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 2900 0 0 {name=l211 lab=enable_n}
C {lab_pin.sym} 800 2870 0 0 {name=l212 lab=VDDA}
C {lab_pin.sym} 800 2930 0 0 {name=l213 lab=enable_d}
C {lab_pin.sym} 800 2900 0 0 {name=l214 lab=VDDA}
T {enable_d rises after enable_n has opened the emitter clamps} 820 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2900 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 2900 0 0 {name=l215 lab=enable_n}
C {lab_pin.sym} 1040 2870 0 0 {name=l216 lab=enable_d}
C {lab_pin.sym} 1040 2930 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1040 2900 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2900 0 0 {name=CLA model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2870 0 0 {name=l219 lab=enable_d}
C {lab_pin.sym} 1260 2930 0 0 {name=l220 lab=emitter_unit}
T {lifts the emitter near VBE at wake, so that the forcing pair is in range at once} 1300 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2900 0 0 {name=CLB model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2870 0 0 {name=l221 lab=enable_d}
C {lab_pin.sym} 1500 2930 0 0 {name=l222 lab=bank_top}
T {matches CLA} 1540 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3100 0 0 {name=MPG W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3100 0 0 {name=l223 lab=EN}
C {lab_pin.sym} 320 3070 0 0 {name=l224 lab=VDDA}
C {lab_pin.sym} 320 3130 0 0 {name=l225 lab=mirror_gate}
C {lab_pin.sym} 320 3100 0 0 {name=l226 lab=VDDA}
T {power-down switches, minimum size} 340 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3100 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3100 0 0 {name=l227 lab=enable_n}
C {lab_pin.sym} 560 3070 0 0 {name=l228 lab=bias_n}
C {lab_pin.sym} 560 3130 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 560 3100 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 3100 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 3100 0 0 {name=l231 lab=enable_n}
C {lab_pin.sym} 800 3070 0 0 {name=l232 lab=emitter_unit}
C {lab_pin.sym} 800 3130 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 800 3100 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3100 0 0 {name=MPK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 3100 0 0 {name=l235 lab=enable_n}
C {lab_pin.sym} 1040 3070 0 0 {name=l236 lab=bank_top}
C {lab_pin.sym} 1040 3130 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1040 3100 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3100 0 0 {name=MPO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 3100 0 0 {name=l239 lab=enable_n}
C {lab_pin.sym} 1280 3070 0 0 {name=l240 lab=VPTAT}
C {lab_pin.sym} 1280 3130 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 1280 3100 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3100 0 0 {name=MSP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3100 0 0 {name=l243 lab=EN}
C {lab_pin.sym} 1520 3070 0 0 {name=l244 lab=VDDA}
C {lab_pin.sym} 1520 3130 0 0 {name=l245 lab=start}
C {lab_pin.sym} 1520 3100 0 0 {name=l246 lab=VDDA}
T {start high in power-down} 1540 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3300 0 0 {name=MS1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3300 0 0 {name=l247 lab=start}
C {lab_pin.sym} 320 3270 0 0 {name=l248 lab=mirror_gate}
C {lab_pin.sym} 320 3330 0 0 {name=l249 lab=start_source}
C {lab_pin.sym} 320 3300 0 0 {name=l250 lab=VSS}
T {long, a few uA of kick} 340 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3300 0 0 {name=MSE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3300 0 0 {name=l251 lab=EN}
C {lab_pin.sym} 560 3270 0 0 {name=l252 lab=start_source}
C {lab_pin.sym} 560 3330 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 560 3300 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3300 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 3300 0 0 {name=l255 lab=r2_top}
C {lab_pin.sym} 800 3270 0 0 {name=l256 lab=start}
C {lab_pin.sym} 800 3330 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 800 3300 0 0 {name=l258 lab=VSS}
T {released by r2_top at about half its final voltage} 820 3240 0 0 0.2 0.2 {}
