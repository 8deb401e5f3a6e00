v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input mux: VIN, VFORCE in test mode, or VPTAT with TSEL (over TM), to VG; VG held at VSS in power-down} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VFORCE}
C {iopin.sym} 0 160 0 0 {name=p8 lab=VPTAT}
C {ipin.sym} 0 200 0 0 {name=p5 lab=EN}
C {ipin.sym} 0 240 0 0 {name=p6 lab=TM}
C {ipin.sym} 0 280 0 0 {name=p9 lab=TSEL}
C {iopin.sym} 0 320 0 0 {name=p7 lab=VG}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNV W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {VIN gate: the NMOS carries the low end, the PMOS the high end; about 2 kohm at tt and up to 5.5 kohm near 0.9 V at ss_cold, which only slows the settling since no DC current flows} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l1 lab=SELV}
C {lab_pin.sym} 320 70 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} 320 130 0 0 {name=l3 lab=VG}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPV W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l5 lab=SELVB}
C {lab_pin.sym} 320 270 0 0 {name=l6 lab=VIN}
C {lab_pin.sym} 320 330 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 320 300 0 0 {name=l8 lab=VDDA}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=MNF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {VFORCE gate, as the VIN gate} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=l9 lab=SELF}
C {lab_pin.sym} 720 70 0 0 {name=l10 lab=VFORCE}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=VG}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MPF W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l13 lab=SELFB}
C {lab_pin.sym} 720 270 0 0 {name=l14 lab=VFORCE}
C {lab_pin.sym} 720 330 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 720 300 0 0 {name=l16 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MCL W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp: VG at VSS keeps the input device off} 1140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 100 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 1120 70 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1120 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l20 lab=VSS}

T {local logic on VDDA, minimum standard-threshold devices: SELV = EN and not TM and not TSEL, SELF = EN and TM and not TSEL, SELT = EN and TSEL} 300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 320 470 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 320 530 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 320 500 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 650 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 320 620 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 320 680 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 650 0 0 {name=l28 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l29 lab=TM}
C {lab_pin.sym} 520 470 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 520 530 0 0 {name=l31 lab=TMB}
C {lab_pin.sym} 520 500 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 650 0 0 {name=l33 lab=TM}
C {lab_pin.sym} 520 620 0 0 {name=l34 lab=TMB}
C {lab_pin.sym} 520 680 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 520 650 0 0 {name=l36 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 720 470 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 720 530 0 0 {name=l39 lab=SELVB}
C {lab_pin.sym} 720 500 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l41 lab=TMB}
C {lab_pin.sym} 920 470 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 920 530 0 0 {name=l43 lab=SELVB}
C {lab_pin.sym} 920 500 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 650 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 650 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 720 620 0 0 {name=l46 lab=SELVB}
C {lab_pin.sym} 720 680 0 0 {name=l47 lab=NV}
C {lab_pin.sym} 720 650 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l49 lab=TMB}
C {lab_pin.sym} 720 770 0 0 {name=l50 lab=NV}
C {lab_pin.sym} 720 830 0 0 {name=l51 lab=NV2}
C {lab_pin.sym} 720 800 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 500 0 0 {name=l53 lab=SELVB}
C {lab_pin.sym} 1120 470 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1120 530 0 0 {name=l55 lab=SELV}
C {lab_pin.sym} 1120 500 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 650 0 0 {name=l57 lab=SELVB}
C {lab_pin.sym} 1120 620 0 0 {name=l58 lab=SELV}
C {lab_pin.sym} 1120 680 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 650 0 0 {name=l60 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1000 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 720 970 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 720 1030 0 0 {name=l63 lab=SELFB}
C {lab_pin.sym} 720 1000 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l65 lab=TM}
C {lab_pin.sym} 920 970 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 920 1030 0 0 {name=l67 lab=SELFB}
C {lab_pin.sym} 920 1000 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 1150 0 0 {name=MN6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1150 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 720 1120 0 0 {name=l70 lab=SELFB}
C {lab_pin.sym} 720 1180 0 0 {name=l71 lab=NF}
C {lab_pin.sym} 720 1150 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1300 0 0 {name=l73 lab=TM}
C {lab_pin.sym} 720 1270 0 0 {name=l74 lab=NF}
C {lab_pin.sym} 720 1330 0 0 {name=l75 lab=NF2}
C {lab_pin.sym} 720 1300 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l77 lab=SELFB}
C {lab_pin.sym} 1120 970 0 0 {name=l78 lab=VDDA}
C {lab_pin.sym} 1120 1030 0 0 {name=l79 lab=SELF}
C {lab_pin.sym} 1120 1000 0 0 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1150 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1150 0 0 {name=l81 lab=SELFB}
C {lab_pin.sym} 1120 1120 0 0 {name=l82 lab=SELF}
C {lab_pin.sym} 1120 1180 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 1150 0 0 {name=l84 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MP9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 500 0 0 {name=l85 lab=TSELB}
C {lab_pin.sym} 1320 470 0 0 {name=l86 lab=VDDA}
C {lab_pin.sym} 1320 530 0 0 {name=l87 lab=SELVB}
C {lab_pin.sym} 1320 500 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l89 lab=TSELB}
C {lab_pin.sym} 920 770 0 0 {name=l90 lab=NV2}
C {lab_pin.sym} 920 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MP10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l93 lab=TSELB}
C {lab_pin.sym} 1320 970 0 0 {name=l94 lab=VDDA}
C {lab_pin.sym} 1320 1030 0 0 {name=l95 lab=SELFB}
C {lab_pin.sym} 1320 1000 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l97 lab=TSELB}
C {lab_pin.sym} 920 1270 0 0 {name=l98 lab=NF2}
C {lab_pin.sym} 920 1330 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=l100 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=l101 lab=TSEL}
C {lab_pin.sym} 320 1470 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 320 1530 0 0 {name=l103 lab=TSELB}
C {lab_pin.sym} 320 1500 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1650 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1650 0 0 {name=l105 lab=TSEL}
C {lab_pin.sym} 320 1620 0 0 {name=l106 lab=TSELB}
C {lab_pin.sym} 320 1680 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 320 1650 0 0 {name=l108 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1500 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 720 1470 0 0 {name=l110 lab=VDDA}
C {lab_pin.sym} 720 1530 0 0 {name=l111 lab=SELTB}
C {lab_pin.sym} 720 1500 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1500 0 0 {name=l113 lab=TSEL}
C {lab_pin.sym} 920 1470 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 920 1530 0 0 {name=l115 lab=SELTB}
C {lab_pin.sym} 920 1500 0 0 {name=l116 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 1650 0 0 {name=MN12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1650 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 720 1620 0 0 {name=l118 lab=SELTB}
C {lab_pin.sym} 720 1680 0 0 {name=l119 lab=NT}
C {lab_pin.sym} 720 1650 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MN13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1800 0 0 {name=l121 lab=TSEL}
C {lab_pin.sym} 720 1770 0 0 {name=l122 lab=NT}
C {lab_pin.sym} 720 1830 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 720 1800 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1500 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1500 0 0 {name=l125 lab=SELTB}
C {lab_pin.sym} 1120 1470 0 0 {name=l126 lab=VDDA}
C {lab_pin.sym} 1120 1530 0 0 {name=l127 lab=SELT}
C {lab_pin.sym} 1120 1500 0 0 {name=l128 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1650 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1650 0 0 {name=l129 lab=SELTB}
C {lab_pin.sym} 1120 1620 0 0 {name=l130 lab=SELT}
C {lab_pin.sym} 1120 1680 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1120 1650 0 0 {name=l132 lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MNT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {VPTAT gate: half the VIN gate, since ptat drives VPTAT from its buffer; about 4.3 kohm at tt and up to 11 kohm at ss_cold over 0.75 to 1.25 V, which only slows the settling} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 100 0 0 {name=l133 lab=SELT}
C {lab_pin.sym} 1520 70 0 0 {name=l134 lab=VPTAT}
C {lab_pin.sym} 1520 130 0 0 {name=l135 lab=VG}
C {lab_pin.sym} 1520 100 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MPT W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l137 lab=SELTB}
C {lab_pin.sym} 1520 270 0 0 {name=l138 lab=VPTAT}
C {lab_pin.sym} 1520 330 0 0 {name=l139 lab=VG}
C {lab_pin.sym} 1520 300 0 0 {name=l140 lab=VDDA}
