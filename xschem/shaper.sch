v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=D1}
C {ipin.sym} -200 160 0 0 {name=p5 lab=D2}
C {ipin.sym} -200 200 0 0 {name=p6 lab=NB}
C {opin.sym} -200 240 0 0 {name=p7 lab=CLKOSC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=EN_N}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {local EN complement, minimum size} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=EN_N}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=MIRROR}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=MIRROR}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDDA}
T {lvt mirror load, keeps M1 saturated at 1.62 V. Half of M7, so no systematic offset} 1050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1730 0 0 0 {name=l13 lab=MIRROR}
C {lab_pin.sym} 1770 30 0 0 {name=l14 lab=DIFF_OUT}
C {lab_pin.sym} 1770 -30 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 1770 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 1020 120 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 1020 180 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1020 150 0 0 {name=l20 lab=VSS}
T {input pair, 2 to 8 fF on each drain (D2 carries the Miller part)} 1050 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 150 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 150 0 0 {name=l21 lab=D2}
C {lab_pin.sym} 1770 120 0 0 {name=l22 lab=DIFF_OUT}
C {lab_pin.sym} 1770 180 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1770 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1375 300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1355 300 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 1395 270 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 1395 330 0 0 {name=l27 lab=TAIL_LOW}
C {lab_pin.sym} 1395 300 0 0 {name=l28 lab=VSS}
T {power-down switch} 1425 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1375 450 0 0 {name=M6 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1355 450 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 1395 420 0 0 {name=l30 lab=TAIL_LOW}
C {lab_pin.sym} 1395 480 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1395 450 0 0 {name=l32 lab=VSS}
T {tail, one oscillator tail device, I/4} 1425 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l33 lab=DIFF_OUT}
C {lab_pin.sym} 2520 -170 0 0 {name=l34 lab=DRIVE}
C {lab_pin.sym} 2520 -230 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 2520 -200 0 0 {name=l36 lab=VDDA}
T {sources 2x the mirror current at balance, equal to the sink} 2550 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M22 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l37 lab=EN_N}
C {lab_pin.sym} 2520 30 0 0 {name=l38 lab=RAIL_OUT}
C {lab_pin.sym} 2520 -30 0 0 {name=l39 lab=DRIVE}
C {lab_pin.sym} 2520 0 0 0 {name=l40 lab=VDDA}
T {power-down switch, M7 is lvt. L=0.25, as L=0.15 leaks about 60 nA/um at ff_hot} 2550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 150 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 2520 120 0 0 {name=l42 lab=RAIL_OUT}
C {lab_pin.sym} 2520 180 0 0 {name=l43 lab=SINK_LOW}
C {lab_pin.sym} 2520 150 0 0 {name=l44 lab=VSS}
T {power-down switch} 2550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M9 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 300 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 2520 270 0 0 {name=l46 lab=SINK_LOW}
C {lab_pin.sym} 2520 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2520 300 0 0 {name=l48 lab=VSS}
T {sink, I/4, bounds the static current of this stage} 2550 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 0 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3230 0 0 0 {name=l49 lab=RAIL_OUT}
C {lab_pin.sym} 3270 30 0 0 {name=l50 lab=SKEW_OUT}
C {lab_pin.sym} 3270 -30 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 3270 0 0 0 {name=l52 lab=VDDA}
T {threshold skewed high to catch the slow falling edge of RAIL_OUT early} 3300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 150 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3230 150 0 0 {name=l53 lab=RAIL_OUT}
C {lab_pin.sym} 3270 120 0 0 {name=l54 lab=SKEW_OUT}
C {lab_pin.sym} 3270 180 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 3270 150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M12 W=1.5 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l57 lab=SKEW_OUT}
C {lab_pin.sym} 4020 30 0 0 {name=l58 lab=CLKOSC}
C {lab_pin.sym} 4020 -30 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 4020 0 0 0 {name=l60 lab=VDDA}
T {output buffer for the logic's first gate (a clkbuf_1 input) plus 5 fF wire. L=0.18 cuts its power-down leakage 40x} 4050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 150 0 0 {name=M13 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 150 0 0 {name=l61 lab=SKEW_OUT}
C {lab_pin.sym} 4020 120 0 0 {name=l62 lab=CLKOSC}
C {lab_pin.sym} 4020 180 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 4020 150 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l66 lab=TAIL}
C {lab_pin.sym} 20 270 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 300 0 0 {name=l68 lab=VDDA}
T {power-down holds, minimum size} 50 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 20 480 0 0 {name=l70 lab=MIRROR}
C {lab_pin.sym} 20 420 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 20 450 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 20 630 0 0 {name=l74 lab=DIFF_OUT}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 600 0 0 {name=l77 lab=EN_N}
C {lab_pin.sym} 770 570 0 0 {name=l78 lab=RAIL_OUT}
C {lab_pin.sym} 770 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 770 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l81 lab=EN_N}
C {lab_pin.sym} 1520 570 0 0 {name=l82 lab=TAIL_LOW}
C {lab_pin.sym} 1520 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 600 0 0 {name=l85 lab=EN_N}
C {lab_pin.sym} 2270 570 0 0 {name=l86 lab=SINK_LOW}
C {lab_pin.sym} 2270 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2270 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 3020 630 0 0 {name=l90 lab=DRIVE}
C {lab_pin.sym} 3020 570 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 3020 600 0 0 {name=l92 lab=VDDA}
