v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror: NB diode into twin oscillator tails, 1:1, twelve equal units} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 120 0 0 {name=p4 lab=NB}
C {iopin.sym} 0 160 0 0 {name=p5 lab=TAIL1}
C {iopin.sym} 0 200 0 0 {name=p6 lab=TAIL2}
T {unit W=5 L=2: VDSAT about 0.19 V at 55 uA per four units, leaving 0.1 V of margin at ss_cold;
L=2 keeps the tail current within 1.2% across the supply range} 300 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MD1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 lab=NB}
C {lab_pin.sym} 320 70 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 320 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MD2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 520 70 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MD3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 720 70 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MD4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode, four units} 940 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 100 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 920 70 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 920 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MA1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 320 270 0 0 {name=l18 lab=TAIL1}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MA2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 520 270 0 0 {name=l22 lab=TAIL1}
C {lab_pin.sym} 520 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MA3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 720 270 0 0 {name=l26 lab=TAIL1}
C {lab_pin.sym} 720 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MA4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail 1, four units} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 920 270 0 0 {name=l30 lab=TAIL1}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MB1 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 320 470 0 0 {name=l34 lab=TAIL2}
C {lab_pin.sym} 320 530 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MB2 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 520 470 0 0 {name=l38 lab=TAIL2}
C {lab_pin.sym} 520 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 500 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MB3 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 720 470 0 0 {name=l42 lab=TAIL2}
C {lab_pin.sym} 720 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 500 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MB4 W=5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail 2, four units} 940 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 500 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 920 470 0 0 {name=l46 lab=TAIL2}
C {lab_pin.sym} 920 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l48 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds NB at VSS in power-down, so both tails are off} 1340 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 100 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 1320 70 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1320 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l52 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 1320 270 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1320 330 0 0 {name=l55 lab=ENB}
C {lab_pin.sym} 1320 300 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local EN inverter} 1340 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 450 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1320 420 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1320 480 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1320 450 0 0 {name=l60 lab=VSS}

