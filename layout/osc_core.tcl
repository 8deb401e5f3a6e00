# osc_core: relaxation oscillator core, drawn with the sky130 device generators

set cell osc_core
foreach f [glob -nocomplain ${cell}.mag ${cell}_*.mag] {file delete $f}
snap internal
load $cell

# Units and drawing helpers (all coordinates in um)

proc u {v} {expr {int(round($v * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc hole {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    erase $layer
}
proc via1 {x y {mx 0.16} {my 0.16}} {
    rect m1 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    rect m2 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Tap strip: diffusion, contact row, li and mcon row under a metal1 strap
proc tap {kind x1 y1 x2 y2} {
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect ${kind}d $x1 $y1 $x2 $y2
        rect ${kind}c [expr {$x1+0.12}] [expr {$ym-0.085}] [expr {$x2-0.12}] [expr {$ym+0.085}]
        rect li [expr {$x1+0.04}] [expr {$ym-0.085}] [expr {$x2-0.04}] [expr {$ym+0.085}]
        rect mcon [expr {$x1+0.2}] [expr {$ym-0.085}] [expr {$x2-0.2}] [expr {$ym+0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect ${kind}d $x1 $y1 $x2 $y2
        rect ${kind}c [expr {$xm-0.085}] [expr {$y1+0.12}] [expr {$xm+0.085}] [expr {$y2-0.12}]
        rect li [expr {$xm-0.085}] [expr {$y1+0.04}] [expr {$xm+0.085}] [expr {$y2-0.04}]
        rect mcon [expr {$xm-0.085}] [expr {$y1+0.2}] [expr {$xm+0.085}] [expr {$y2-0.2}]
    }
}

# Device cells, renamed so that they stay unique in the shared build folder
proc device {name gencell params} {
    global cell
    box values 0 0 0 0
    magic::gencell sky130::$gencell tmp_$name {*}[dict merge [sky130::${gencell}_defaults] $params]
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    cellname rename $def ${cell}_$name
}
proc place {name inst x y {orient 0}} {
    global cell
    box values 0 0 0 0
    getcell ${cell}_$name $orient child 0 0 parent [u $x] [u $y]
    identify $inst
}

set W 54.32
set H 47.8
set xc [expr {$W / 2.0}]
proc mx {x} {global xc; expr {2.0 * $xc - $x}}

# Generated devices

device pair  sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.3 nf 6 guard 0 topc 0 botc 1}
device clamp sky130_fd_pr__nfet_01v8_lvt {w 8 l 1 nf 4 guard 0 topc 1 botc 0}
device load  sky130_fd_pr__pfet_01v8 {w 10 l 0.18 nf 4 guard 0}
device hold  sky130_fd_pr__pfet_01v8 {w 6 l 0.15 nf 4 guard 0}
device hold1 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
device pinv  sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}
device nsw   sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device ninv3 sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 guard 0 topc 0 botc 1}
device ninv4 sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 guard 0 topc 0 botc 1}
device ncap  sky130_fd_pr__nfet_01v8 {w 6 l 6 nf 1 guard 0 topc 0 botc 1}
# guard ring metal only on the side that lands on the mid rail (bottom once rotated)
set segment 7
device res1  sky130_fd_pr__res_high_po_0p69 [list l $segment nx 8 guard 1 viagl 100]
device res2  sky130_fd_pr__res_high_po_0p69 [list l $segment nx 8 guard 1 viagr 100]
device mim   sky130_fd_pr__cap_mim_m3_1 {w 23 l 11}

load $cell

# Placement

set yC 7.55
set yP 22.7
set yR 20.155
set yMC 34.2
set yMT 40.3
set yMS 42.85
set xM1 22.0
set xMC1 22.06
set xMT1 15.0
set xR1 8.71

place mim   XC1A 12.93 $yC
place mim   XC1B [mx 12.93] $yC h
place pair  XM1 $xM1 $yP
place pair  XM2 [mx $xM1] $yP h
place res1  XR1 $xR1 $yR 270
place res2  XR2 [mx $xR1] $yR 90
place clamp XMC1 $xMC1 $yMC
place clamp XMC2 [mx $xMC1] $yMC h
place load  XMT1 $xMT1 $yMT
place load  XMT2 [mx $xMT1] $yMT h
place hold  XMS1 $xMC1 $yMS
place hold1 XMH1 25.5 44.9 v
place nsw   XMS2 45.6 31.0 180
place nsw   XMH2 47.6 31.0 180
place ninv3 XMN3 3.1 30.0
place pinv  XMP3 11.6 30.23
place ninv4 XMN4 5.1 32.2
place pinv  XMP4 11.6 32.43
place nsw   XMN6 7.5 34.4
place pinv  XMP6 11.6 34.63
place ncap  XMN5 4.2 40.0

# Rails, substrate and well taps

rect m1 0 0 $W 1.2
tap ps 0.3 0.3 [expr {$W-0.3}] 0.9
rect m1 0.05 14.85 [expr {$W-0.05}] 15.45
tap ps 17.6 14.8 [expr {$W-17.6}] 15.5
rect m1 [expr {$xc-0.3}] 1.2 [expr {$xc+0.3}] 14.85
rect m1 0 [expr {$H-1.2}] $W $H
tap ns 10.4 46.75 43.92 47.55

# Edge straps: VSS for the outer columns, VDDA for the inverter column.
# The edge taps sit 0.13 um in so that their implant stays inside the cell.
rect m1 0.05 14.85 0.45 44.0
tap ps 0.13 27.0 0.47 43.8
rect m1 [expr {$W-0.45}] 14.85 [expr {$W-0.05}] 32.0
tap ps [expr {$W-0.47}] 27.8 [expr {$W-0.13}] 31.8
rect m1 10.6 29.9 10.9 $H
tap ns 10.55 30.0 10.95 46.0

# Deep n-well with the two clamp p-wells cut out of its n-well
rect dnwell 10.5 28.2 [expr {$W-10.5}] 47.4
rect nwell 10.1 27.8 [expr {$W-10.1}] $H
# Each p-well is the clamp diffusion plus 0.34 um to the n-well, and a single
# p-tap row below it; a guard ring would add about 20% to the junction.
foreach x [list $xMC1 [mx $xMC1]] {
    hole nwell [expr {$x-3.065}] [expr {$yMC-4.895}] [expr {$x+3.065}] [expr {$yMC+4.185}]
    rect pwell [expr {$x-3.065}] [expr {$yMC-4.895}] [expr {$x+3.065}] [expr {$yMC+4.185}]
}

# Timing capacitor: top plates come up through an m4 tab and an m3 island to the
# source wires. The islands sit 1.35 um above the cap because capm.11 wants
# 1.34 um from any other metal3. The bottom plates reach the port wires in the centre gap through
# short m3 tabs, one above the other so that they cross the two m2 wires apart.

foreach {x s} [list $xM1 1 [mx $xM1] -1] {
    set x1 [expr {$x - 0.6*$s}]
    set x2 [expr {$x - 0.08*$s}]
    rect m4 [expr {min($x1,$x2)}] 12.85 [expr {max($x1,$x2)}] 15.35
    rect m3 [expr {min($x1,$x+0.6*$s)}] 14.65 [expr {max($x1,$x+0.6*$s)}] 15.35
    via3 [expr {$x - 0.34*$s}] 15.0
    via2 [expr {$x + 0.24*$s}] 15.0
}
rect m2 [expr {$xM1-0.6}] 14.75 [expr {$xc-0.6}] 15.25
rect m2 [expr {$xc+0.6}] 14.75 [expr {[mx $xM1]+0.6}] 15.25
rect m2 [expr {$xc-1.1}] 0 [expr {$xc-0.6}] 15.25
rect m2 [expr {$xc+0.6}] 0 [expr {$xc+1.1}] 15.25
rect m3 [expr {$xc-1.9}] 9.05 [expr {$xc+1.15}] 9.65
via2 [expr {$xc+0.85}] 9.35
rect m3 [expr {$xc-1.15}] 5.45 [expr {$xc+1.9}] 6.05
via2 [expr {$xc-0.85}] 5.75

# Cross-coupled pair: gate bar below with a riser on the outer side, drains
# joined above into a bar under the D tracks, sources on an m2 strap.

set yD1 25.85
set yD2 27.35
rect m2 14.9 [expr {$yD1-0.25}] $W [expr {$yD1+0.25}]
rect m2 14.9 [expr {$yD2-0.25}] $W [expr {$yD2+0.25}]

foreach {x s} [list $xM1 1 [mx $xM1] -1] {
    set xr [expr {$x - 2.425*$s}]
    rect m1 [expr {min($x-1.65, $xr-0.175)}] [expr {$yP-2.735}] [expr {max($x+1.65, $xr+0.175)}] [expr {$yP-2.505}]
    foreach d {-1.18 0 1.18} {
        rect m1 [expr {$x+$d-0.115}] [expr {$yP+2.6}] [expr {$x+$d+0.115}] [expr {$yP+2.95}]
    }
    rect m1 [expr {$x-1.295}] [expr {$yP+2.95}] [expr {$x+1.295}] [expr {$yP+3.35}]
    foreach d {-1.77 -0.59 0.59 1.77} {
        via1 [expr {$x+$d}] [expr {$yP-0.3}] 0.13 0.16
    }
    rect m2 [expr {min($x-1.92*$s, $x+3.35*$s)}] [expr {$yP-0.55}] [expr {max($x-1.92*$s, $x+3.35*$s)}] [expr {$yP-0.05}]
    rect m2 [expr {$x-0.25}] 14.75 [expr {$x+0.25}] [expr {$yP-0.3}]
    if {$s == 1} {
        rect m1 [expr {$xr-0.175}] [expr {$yP-2.735}] [expr {$xr+0.175}] [expr {$yD2+0.25}]
        via1 $xr $yD2
        foreach d {-0.8 0 0.8} {via1 [expr {$x+$d}] $yD1 0.16 0.13}
    } else {
        rect m1 [expr {$xr-0.175}] [expr {$yP-2.735}] [expr {$xr+0.175}] [expr {$yD1+0.25}]
        via1 $xr $yD1
        rect m1 [expr {$x-0.2}] [expr {$yP+3.35}] [expr {$x+0.2}] [expr {$yD2+0.25}]
        via1 $x $yD2
    }
}

# Source risers to the hold switches: m1 across the D tracks and channels
set yENB 28.25
set yS2 29.15
set xS1 25.1
rect m1 [expr {$xS1-0.15}] [expr {$yP-0.46}] [expr {$xS1+0.15}] 29.91
via1 $xS1 [expr {$yP-0.3}]
via1 $xS1 29.75
rect m2 [expr {$xS1-0.25}] 29.6 [expr {$xS1+0.25}] 41.85
set xS2 [mx $xS1]
rect m1 [expr {$xS2-0.15}] [expr {$yP-0.46}] [expr {$xS2+0.15}] [expr {$yS2+0.16}]
via1 $xS2 [expr {$yP-0.3}]
via1 $xS2 $yS2
rect m2 [expr {$xS2-0.16}] [expr {$yS2-0.25}] 45.54 [expr {$yS2+0.25}]
rect m2 13.2 [expr {$yENB-0.25}] 48.8 [expr {$yENB+0.25}]

# Load resistors: eight segments in series, ends on the inner side. The T and D risers stay
# where 11 um segments put them, and short straps reach the ends of the shorter segments.

foreach {x s} [list $xR1 1 [mx $xR1] -1] {
    set half [expr {$segment / 2.0 + 1.0125}]
    set xe [expr {$x - $half*$s}]
    set xt [expr {$x + $half*$s}]
    for {set k 0} {$k < 7} {incr k} {
        set y0 [expr {$yR - 4.095 + 1.17*$k}]
        set xl [expr {($k % 2 == 0) ? $xe : $xt}]
        rect m1 [expr {$xl-1.0375}] [expr {$y0-0.295}] [expr {$xl+1.0375}] [expr {$y0+1.17+0.295}]
    }
    set yT [expr {$yR - 4.095}]
    set yDt [expr {$yR + 4.095}]
    set xT [expr {$x + 8.8*$s}]
    rect m1 [expr {min($xt-1.0375*$s, $xT+0.15*$s)}] [expr {$yT-0.25}] [expr {max($xt-1.0375*$s, $xT+0.15*$s)}] [expr {$yT+0.25}]
    rect m1 [expr {$xT-0.15}] [expr {$yT-0.25}] [expr {$xT+0.15}] 41.8
    set xd [expr {$x + 6.54*$s}]
    rect m1 [expr {min($xt, $xd+0.25*$s)}] [expr {$yDt-0.25}] [expr {max($xt, $xd+0.25*$s)}] [expr {$yDt+0.25}]
    if {$s == 1} {
        rect m1 [expr {$xd-0.25}] [expr {$yDt}] [expr {$xd+0.25}] [expr {$yD1+0.25}]
        via1 $xd $yD1
    } else {
        rect m1 [expr {$xd-0.25}] [expr {$yDt}] [expr {$xd+0.25}] [expr {$yD2+0.25}]
        via1 $xd $yD2
    }
}

# Clamps: sources and their p-well tap on D, drains and gates on T

foreach {x s} [list $xMC1 1 [mx $xMC1] -1] {
    foreach d {-2.58 0 2.58} {
        rect li [expr {$x+$d-0.085}] [expr {$yMC-4.62}] [expr {$x+$d+0.085}] [expr {$yMC-4.0}]
        rect m1 [expr {$x+$d-0.115}] [expr {$yMC-4.6}] [expr {$x+$d+0.115}] [expr {$yMC-4.1}]
    }
    rect m1 [expr {$x-2.695}] [expr {$yMC-4.75}] [expr {$x+2.695}] [expr {$yMC-4.45}]
    rect psd [expr {$x-2.9}] [expr {$yMC-4.715}] [expr {$x+2.9}] [expr {$yMC-4.425}]
    rect psc [expr {$x-2.78}] [expr {$yMC-4.655}] [expr {$x+2.78}] [expr {$yMC-4.485}]
    rect li [expr {$x-2.86}] [expr {$yMC-4.655}] [expr {$x+2.86}] [expr {$yMC-4.485}]
    foreach d {-1.29 1.29} {
        rect m1 [expr {$x+$d-0.115}] [expr {$yMC+3.8}] [expr {$x+$d+0.115}] [expr {$yMC+4.1}]
    }
    set xT [expr {$xR1 + 8.8}]
    if {$s == -1} {set xT [mx $xT]}
    rect m1 [expr {min($x-2.415, $xT-0.15)}] [expr {$yMC+4.005}] [expr {max($x+2.415, $xT+0.15)}] [expr {$yMC+4.4}]
}
rect m1 [expr {$xMC1-0.2}] [expr {$yP+3.35}] [expr {$xMC1+0.2}] [expr {$yMC-4.6}]
rect m1 [expr {[mx $xMC1]-0.2}] [expr {$yD2-0.25}] [expr {[mx $xMC1]+0.2}] [expr {$yMC-4.6}]

# Load switches: gates alternate top and bottom, joined by an outer riser that
# carries ENB down to its channel; drains to T, sources up to VDDA

foreach {x s} [list $xMT1 1 [mx $xMT1] -1] {
    set xr [expr {$x - 1.65*$s}]
    rect m1 [expr {min($x-0.865, $xr-0.15)}] [expr {$yMT+5.205}] [expr {max($x+0.865, $xr+0.15)}] [expr {$yMT+5.435}]
    rect m1 [expr {min($x-0.865, $xr-0.15)}] [expr {$yMT-5.435}] [expr {max($x+0.865, $xr+0.15)}] [expr {$yMT-5.205}]
    rect m1 [expr {$xr-0.15}] [expr {$yENB-0.16}] [expr {$xr+0.15}] [expr {$yMT+5.435}]
    via1 $xr $yENB 0.15 0.16
    foreach d {-0.48 0.48} {via1 [expr {$x+$d}] [expr {$yMT+1.25}] 0.13 0.16}
    set xT [expr {$x + 2.51*$s}]
    rect m2 [expr {min($x-0.7*$s, $xT+0.15*$s)}] [expr {$yMT+1.0}] [expr {max($x-0.7*$s, $xT+0.15*$s)}] [expr {$yMT+1.5}]
    via1 $xT [expr {$yMT+1.25}] 0.15 0.16
    foreach d {-0.96 0 0.96} {via1 [expr {$x+$d}] [expr {$yMT+3.25}] 0.13 0.16}
    set xv [expr {$x + 1.65*$s}]
    rect m2 [expr {min($x-1.2*$s, $xv+0.15*$s)}] [expr {$yMT+3.0}] [expr {max($x-1.2*$s, $xv+0.15*$s)}] [expr {$yMT+3.5}]
    via1 $xv [expr {$yMT+3.25}] 0.15 0.16
    rect m1 [expr {$xv-0.15}] [expr {$yMT+3.0}] [expr {$xv+0.15}] [expr {$H-1.0}]
}

# S1 hold switch above the left clamp; gates alternate, joined on the left
set x $xMC1
set xr [expr {$x - 1.43}]
rect m1 [expr {$xr-0.15}] [expr {$yMS+3.205}] [expr {$x+0.865}] [expr {$yMS+3.435}]
rect m1 [expr {$xr-0.15}] [expr {$yMS-3.435}] [expr {$x+0.385}] [expr {$yMS-3.205}]
rect m1 [expr {$xr-0.15}] [expr {$yMS-3.435}] [expr {$xr+0.15}] [expr {$yMS+3.435}]
foreach d {-0.48 0.48} {via1 [expr {$x+$d}] [expr {$yMS-1.25}] 0.13 0.16}
rect m2 [expr {$x-0.7}] [expr {$yMS-1.5}] [expr {$xS1+0.25}] [expr {$yMS-1.0}]
foreach d {-0.96 0 0.96} {via1 [expr {$x+$d}] [expr {$yMS+1.25}] 0.13 0.16}
rect m2 [expr {$x-1.12}] [expr {$yMS+1.0}] 24.31 [expr {$yMS+1.5}]
via1 24.15 [expr {$yMS+1.25}] 0.15 0.16
rect m1 24.0 [expr {$yMS+1.0}] 24.3 [expr {$H-1.0}]

# D1 hold switch beside it: source to the VDDA strap, drain to the clamp's outer source
rect m1 24.0 44.0 25.395 44.5
rect m1 25.605 36.0 25.835 43.75
rect m1 24.525 36.0 25.835 36.4

# END across the top to both hold switch gates
rect m2 12.44 45.88 25.66 46.33
via1 [expr {$xMC1}] 46.17 0.16 0.13
via1 25.5 46.04 0.16 0.13

# S2 and D2 hold switches in the right column, gates on top
rect m1 45.455 31.215 48.75 31.445
rect m1 48.45 [expr {$yENB-0.16}] 48.75 31.445
via1 48.6 $yENB 0.15 0.16
rect m1 45.265 [expr {$yS2-0.13}] 45.495 30.7
via1 45.38 $yS2 0.16 0.13
rect m1 47.265 [expr {$yD2-0.13}] 47.495 30.7
via1 47.38 $yD2 0.16 0.13
via1 45.82 30.845 0.13 0.16
via1 47.82 30.845 0.13 0.16
rect m2 45.69 30.685 [expr {$W-0.05}] 31.005
via1 [expr {$W-0.25}] 30.845 0.2 0.16

# Enable logic: NMOS on the left, PMOS in the n-well column beside them.
# Gate lines and outputs run on m2 at the shared gate and strip heights.

proc inverter {xn yn xp} {
    set yp [expr {$yn + 0.23}]
    via1 $xn [expr {$yn-0.33}] 0.16 0.13
    via1 $xp [expr {$yn-0.33}] 0.16 0.13
    rect m2 [expr {$xn-0.16}] [expr {$yn-0.49}] [expr {$xp+0.16}] [expr {$yn-0.17}]
    rect m1 10.6 [expr {$yp-0.24}] [expr {$xp-0.105}] [expr {$yp+0.6}]
}
inverter 3.1 30.0 11.6
inverter 5.1 32.2 11.6
inverter 7.5 34.4 11.6
rect m2 0 29.51 3.26 29.83

# NMOS sources to the left VSS strap
rect m1 0.05 29.945 1.07 30.365
rect m1 0.05 32.145 1.07 32.565
rect m1 0.05 34.345 7.395 34.765
rect m1 0.05 43.155 7.46 43.6
rect m1 0.05 42.5 1.17 43.6

# EN between the two gate lines
rect m1 9.69 29.51 10.01 32.03
via1 9.85 29.67 0.15 0.13
via1 9.85 31.87 0.15 0.13

# ENB: MN3 and MP3 drains to the MT1 riser
via1 5.245 30.155 0.13 0.16
via1 11.82 30.41 0.13 0.16
rect m2 5.085 29.995 13.5 30.57
via1 13.35 30.3 0.15 0.16

# DLY: MN4 and MP4 drains, up the MN4 drain strip to MN6, MP6 and the MOS capacitor
via1 9.245 32.355 0.13 0.16
via1 11.82 32.61 0.13 0.16
rect m2 9.085 32.195 11.98 32.77
rect m1 9.13 32.5 9.36 36.995
via1 9.245 34.07 0.13 0.16
rect m1 1.25 36.765 9.36 36.995

# END: MN6 and MP6 drains, then up the column to the top line
via1 7.72 34.555 0.13 0.16
via1 11.82 34.81 0.13 0.16
rect m2 7.56 34.395 12.76 34.97
via1 12.6 34.7 0.15 0.16
rect m1 12.45 34.54 12.75 46.3
via1 12.6 46.105 0.15 0.16

# Ports
proc port_label {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
port_label VDDA m1 0 [expr {$H-1.2}] $W $H
port_label VSS m1 0 0 $W 1.2
port_label EN m2 0 29.51 0.3 29.83
port_label S1 m2 [expr {$xc-1.1}] 0 [expr {$xc-0.6}] 0.3
port_label S2 m2 [expr {$xc+0.6}] 0 [expr {$xc+1.1}] 0.3
port_label D1 m2 [expr {$W-0.3}] [expr {$yD1-0.25}] $W [expr {$yD1+0.25}]
port_label D2 m2 [expr {$W-0.3}] [expr {$yD2-0.25}] $W [expr {$yD2+0.25}]

select top cell
writeall force
gds write $cell
quit -noprompt
