v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source-coupled relaxation oscillator, f = I/(4 C dVeff)} 0 -200 0 0 0.4 0.4 {}
T {Power-down: side 1 (D1, S1) at VDDA, side 2 (D2, S2) at VSS, so C1 stores VDDA and no device conducts.
EN rising: S2 is lifted by M2 while MS1 still holds S1 at VDDA, then END releases S1 and the tails
discharge it, which makes the first half-cycle.} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 120 0 0 {name=p4 lab=S1}
C {iopin.sym} 0 160 0 0 {name=p5 lab=S2}
C {iopin.sym} 0 200 0 0 {name=p6 lab=D1}
C {iopin.sym} 0 240 0 0 {name=p7 lab=D2}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M1 W=30 L=0.3 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {pair: weak inversion, gm/I above the clamp's so the balanced state is unstable} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 400 0 0 {name=l1 lab=D2}
C {lab_pin.sym} 320 370 0 0 {name=l2 lab=D1}
C {lab_pin.sym} 320 430 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 320 400 0 0 {name=l4 lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M2 W=30 L=0.3 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {pair, as M1} 740 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 400 0 0 {name=l5 lab=D1}
C {lab_pin.sym} 720 370 0 0 {name=l6 lab=D2}
C {lab_pin.sym} 720 430 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 720 400 0 0 {name=l8 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C1A model=cap_mim_m3_1 W=23 L=11 MF=1 spiceprefix=X}
T {timing cap in two halves, about 1.05 pF in all: 25 MHz at 46 uA (1.3 V input) and tt, extracted core} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C1B model=cap_mim_m3_1 W=23 L=11 MF=1 spiceprefix=X}
T {plates swapped against C1A, so S1 and S2 see the same bottom-plate load} 840 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 0 {name=l85 lab=S2}
C {lab_pin.sym} 800 630 0 0 {name=l86 lab=S1}
C {lab_pin.sym} 500 570 0 0 {name=l9 lab=S1}
C {lab_pin.sym} 500 630 0 0 {name=l10 lab=S2}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MC1 W=32 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {clamp, body on its source (own p-well): dV is one lvt VGS with no body effect; L=1 for a small corner shift} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 320 70 0 0 {name=l12 lab=T1}
C {lab_pin.sym} 320 130 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 320 100 0 0 {name=l14 lab=D1}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=MC2 W=32 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {clamp, as MC1} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=l15 lab=T2}
C {lab_pin.sym} 720 70 0 0 {name=l16 lab=T2}
C {lab_pin.sym} 720 130 0 0 {name=l17 lab=D2}
C {lab_pin.sym} 720 100 0 0 {name=l18 lab=D2}

C {sky130_fd_pr/res_high_po_0p69.sym} 100 1100 0 0 {name=R1a L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1070 0 0 {name=lr1 lab=T1}
C {lab_pin.sym} 100 1130 0 0 {name=lr2 lab=r1_1}
C {lab_pin.sym} 80 1100 0 0 {name=lr3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 1100 0 0 {name=R1b L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1070 0 0 {name=lr4 lab=r1_1}
C {lab_pin.sym} 180 1130 0 0 {name=lr5 lab=r1_2}
C {lab_pin.sym} 160 1100 0 0 {name=lr6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 1100 0 0 {name=R1c L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1070 0 0 {name=lr7 lab=r1_2}
C {lab_pin.sym} 260 1130 0 0 {name=lr8 lab=r1_3}
C {lab_pin.sym} 240 1100 0 0 {name=lr9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 1100 0 0 {name=R1d L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 1070 0 0 {name=lr10 lab=r1_3}
C {lab_pin.sym} 340 1130 0 0 {name=lr11 lab=r1_4}
C {lab_pin.sym} 320 1100 0 0 {name=lr12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1100 0 0 {name=R1e L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1070 0 0 {name=lr13 lab=r1_4}
C {lab_pin.sym} 420 1130 0 0 {name=lr14 lab=r1_5}
C {lab_pin.sym} 400 1100 0 0 {name=lr15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1100 0 0 {name=R1f L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1070 0 0 {name=lr16 lab=r1_5}
C {lab_pin.sym} 500 1130 0 0 {name=lr17 lab=r1_6}
C {lab_pin.sym} 480 1100 0 0 {name=lr18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 580 1100 0 0 {name=R1g L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1070 0 0 {name=lr19 lab=r1_6}
C {lab_pin.sym} 580 1130 0 0 {name=lr20 lab=r1_7}
C {lab_pin.sym} 560 1100 0 0 {name=lr21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 1100 0 0 {name=R1h L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 660 1070 0 0 {name=lr22 lab=r1_7}
C {lab_pin.sym} 660 1130 0 0 {name=lr23 lab=D1}
C {lab_pin.sym} 640 1100 0 0 {name=lr24 lab=VSS}
T {load, eight 7 um segments in series as drawn: about 30.6 kohm, since each segment carries its heads. Pulls the off side to T1 and carries a small share at balance} 100 1000 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 100 1300 0 0 {name=R2a L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1270 0 0 {name=lr25 lab=T2}
C {lab_pin.sym} 100 1330 0 0 {name=lr26 lab=r2_1}
C {lab_pin.sym} 80 1300 0 0 {name=lr27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 1300 0 0 {name=R2b L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 180 1270 0 0 {name=lr28 lab=r2_1}
C {lab_pin.sym} 180 1330 0 0 {name=lr29 lab=r2_2}
C {lab_pin.sym} 160 1300 0 0 {name=lr30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 1300 0 0 {name=R2c L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1270 0 0 {name=lr31 lab=r2_2}
C {lab_pin.sym} 260 1330 0 0 {name=lr32 lab=r2_3}
C {lab_pin.sym} 240 1300 0 0 {name=lr33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 1300 0 0 {name=R2d L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 1270 0 0 {name=lr34 lab=r2_3}
C {lab_pin.sym} 340 1330 0 0 {name=lr35 lab=r2_4}
C {lab_pin.sym} 320 1300 0 0 {name=lr36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1300 0 0 {name=R2e L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1270 0 0 {name=lr37 lab=r2_4}
C {lab_pin.sym} 420 1330 0 0 {name=lr38 lab=r2_5}
C {lab_pin.sym} 400 1300 0 0 {name=lr39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1300 0 0 {name=R2f L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1270 0 0 {name=lr40 lab=r2_5}
C {lab_pin.sym} 500 1330 0 0 {name=lr41 lab=r2_6}
C {lab_pin.sym} 480 1300 0 0 {name=lr42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 580 1300 0 0 {name=R2g L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 580 1270 0 0 {name=lr43 lab=r2_6}
C {lab_pin.sym} 580 1330 0 0 {name=lr44 lab=r2_7}
C {lab_pin.sym} 560 1300 0 0 {name=lr45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 1300 0 0 {name=R2h L=7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 660 1270 0 0 {name=lr46 lab=r2_7}
C {lab_pin.sym} 660 1330 0 0 {name=lr47 lab=D2}
C {lab_pin.sym} 640 1300 0 0 {name=lr48 lab=VSS}
T {as R1} 100 1200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=MT1 W=40 L=0.18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {load switch, about 120 ohm, so 2I x Ron stays near 2% of dV; L=0.18 cuts its ff_hot leakage 40 times against L=0.15} 340 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -50 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 320 -80 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 320 -20 0 0 {name=l27 lab=T1}
C {lab_pin.sym} 320 -50 0 0 {name=l28 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=MT2 W=40 L=0.18 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MT1} 740 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -50 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 720 -80 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 720 -20 0 0 {name=l31 lab=T2}
C {lab_pin.sym} 720 -50 0 0 {name=l32 lab=VDDA}

C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MH1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds D1 at VDDA until END, against the lift coupled in through M2} 1140 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 100 0 0 {name=l33 lab=END}
C {lab_pin.sym} 1120 70 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 1120 130 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 1120 100 0 0 {name=l36 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MH2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds D2 at VSS in power-down} 1140 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 300 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 1120 270 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 1120 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l40 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MS1 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds S1 at VDDA until END; sinks the lift of S2 through C1, up to 0.5 mA, with under 0.1 V of rise} 1140 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 500 0 0 {name=l41 lab=END}
C {lab_pin.sym} 1120 470 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1120 530 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 1120 500 0 0 {name=l44 lab=VDDA}

C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds S2 at VSS in power-down} 1140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 700 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 1120 670 0 0 {name=l46 lab=S2}
C {lab_pin.sym} 1120 730 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 700 0 0 {name=l48 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 1520 70 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 1520 130 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 1520 100 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local EN inverter, slow fall: MT2 opens over about 5 ns, so the lift of side 2 draws a few hundred uA, not mA} 1540 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 250 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 1520 220 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 250 0 0 {name=l56 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {delay stage: fast pull-up, so S1 is held again at once when EN falls} 1540 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 450 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1520 420 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1520 480 0 0 {name=l59 lab=DLY}
C {lab_pin.sym} 1520 450 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN4 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {starved pull-down, about 12 uA: with MN5 sets the 20 to 50 ns release of S1} 1540 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 1520 570 0 0 {name=l62 lab=DLY}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MN5 W=6 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MOS capacitor, about 0.3 pF} 1540 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 750 0 0 {name=l65 lab=DLY}
C {lab_pin.sym} 1520 720 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1520 780 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 750 0 0 {name=l68 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1900 450 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 450 0 0 {name=l69 lab=DLY}
C {lab_pin.sym} 1920 420 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 1920 480 0 0 {name=l71 lab=END}
C {lab_pin.sym} 1920 450 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {END: delayed EN} 1940 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 600 0 0 {name=l73 lab=DLY}
C {lab_pin.sym} 1920 570 0 0 {name=l74 lab=END}
C {lab_pin.sym} 1920 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1920 600 0 0 {name=l76 lab=VSS}

