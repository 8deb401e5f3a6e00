# core: osc_core, tail_mirror and shaper placed and wired inside one substrate guard ring

foreach old [glob -nocomplain core.mag] { file delete $old }
drc off
units microns
load core
cellname filepath core .

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc put {block instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $block
    identify $instance
    select clear
}

# floorplan: the tail pair under the oscillator, the shaper to its right at the drains' height
set tail_x 6.66
set osc_y 20.9
set shaper_x 58.32
set shaper_y 43.65
put tail_mirror xtail $tail_x 0
put osc_core xosc 0 $osc_y
put shaper xshape $shaper_x $shaper_y

# tails up to the sources, one symmetric jog each
rect metal2 26.56 17.5 26.96 19.6
rect metal2 26.06 19.2 26.96 19.6
rect metal2 26.06 19.2 26.56 21.2
rect metal2 27.36 17.5 27.76 19.6
rect metal2 27.36 19.2 28.26 19.6
rect metal2 27.76 19.2 28.26 21.2

# drains to the shaper; the shaper takes them in the other order, so D2 crosses on metal3
rect metal2 54.02 46.5 56.0 47.0
rect metal2 55.5 46.6 58.62 46.9
rect metal2 54.02 48.0 55.4 48.5
via2 55.2 48.25
rect metal3 55.0 45.55 55.4 48.45
via2 55.2 45.75
rect metal2 55.0 45.6 58.62 45.9

# mirror gate to the shaper's tail units
rect metal2 41.76 7.89 63.97 8.39
rect metal2 63.47 7.89 63.97 42.2
rect metal2 63.59 42.0 63.85 43.95

# enable: a metal3 spine on the left, under the tail pair and up to the shaper
rect metal3 -3.2 -3.2 -2.8 50.77
rect metal3 -3.2 -3.2 62.52 -2.8
rect metal3 62.12 -3.2 62.52 42.0
via2 -3.0 12.45
rect metal2 -3.2 12.28 7.06 12.62
via2 -3.0 50.57
rect metal2 -3.2 50.41 0.3 50.73
via2 62.32 41.8
rect metal2 62.19 41.6 62.45 43.95

# ground: straps on both sides join the three VSS rails and the guard ring
rect metal1 -5.0 0 6.66 1.2
rect metal1 -1.6 0 -0.6 22.1
rect metal1 -1.6 20.9 0 22.1
rect metal1 54.32 20.9 57.2 22.1
rect metal1 56.2 20.9 57.2 44.65
rect metal1 56.2 43.65 58.32 44.65

# supply: one strap on the right joins the three VDDA rails
rect metal1 42.16 16.9 81.0 17.9
rect metal1 80.0 16.9 81.0 68.7
rect metal1 54.32 67.5 81.0 68.7
rect metal1 77.32 59.05 81.0 60.05

# clock out to the core's edge
rect metal2 77.02 52.1 84.6 52.4

# guard ring, tied to VSS through the left strap
tap -5.0 -5.0 84.6 -4.4
tap -5.0 71.0 84.6 71.6
tap -5.0 -5.0 -4.4 71.6
tap 84.0 -5.0 84.6 71.6

# ports, each on a wire of this cell
port_label VDDA metal1 80.0 30.0 81.0 31.0
port_label VSS metal1 -1.6 10.0 -0.6 11.0
port_label EN metal3 -3.2 30.0 -2.8 30.4
port_label NB metal2 50.0 7.89 50.4 8.39
port_label S1 metal2 26.06 19.2 26.56 19.6
port_label S2 metal2 27.76 19.2 28.26 19.6
port_label D1 metal2 56.5 46.6 57.0 46.9
port_label D2 metal2 56.5 45.6 57.0 45.9
port_label CLKOSC metal2 84.2 52.1 84.6 52.4

save core
gds write core.gds
quit -noprompt
