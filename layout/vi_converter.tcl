# vi_converter: source-degenerated V-I converter, drawn with the sky130 device generators

set cell vi_converter
foreach old [glob -nocomplain ${cell}.mag ${cell}_*.mag] {file delete $old}
snap internal
load $cell
drc off

# drawing helpers, all in um

proc u {v} {expr {int(round($v * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc via1 {x y {mx 0.13} {my 0.16}} {
    rect m1 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    rect m2 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# tap strip: diffusion, contact row, li and mcon row under a metal1 strap
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect ${kind}c [expr {$x1+0.12}] [expr {$ym-0.085}] [expr {$x2-0.12}] [expr {$ym+0.085}]
        rect li [expr {$x1+0.04}] [expr {$ym-0.085}] [expr {$x2-0.04}] [expr {$ym+0.085}]
        rect mcon [expr {$x1+0.2}] [expr {$ym-0.085}] [expr {$x2-0.2}] [expr {$ym+0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect ${kind}c [expr {$xm-0.085}] [expr {$y1+0.12}] [expr {$xm+0.085}] [expr {$y2-0.12}]
        rect li [expr {$xm-0.085}] [expr {$y1+0.04}] [expr {$xm+0.085}] [expr {$y2-0.04}]
        rect mcon [expr {$xm-0.085}] [expr {$y1+0.2}] [expr {$xm+0.085}] [expr {$y2-0.2}]
    }
}

# Each device type is generated once and placed as often as needed. The cells
# take the block's name, because every block writes into the same folder.
proc device {name gencell params} {
    global cell
    box values 0 0 0 0
    magic::gencell sky130::$gencell tmp_$name {*}[dict merge [sky130::${gencell}_defaults] $params]
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    cellname rename $def ${cell}_$name
}
proc place {name inst x y} {
    global cell
    box values 0 0 0 0
    getcell ${cell}_$name child 0 0 parent [u $x] [u $y]
    identify $inst
}

# Generated devices. Every cell is centred on its outline, so a device with its gate
# contacts on one side has its diffusion 0.18 um off the centre.

device unit_mp sky130_fd_pr__pfet_01v8_lvt {w 5 l 1.5 nf 7 guard 0 topc 1 botc 0}
device unit_mc sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 8 guard 0 topc 1 botc 0}
device header  sky130_fd_pr__pfet_01v8 {w 5 l 0.25 nf 12 guard 0}
device inv_p   sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
device inv_n   sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
device clamp   sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device input   sky130_fd_pr__nfet_01v8_lvt {w 5 l 4 nf 8 guard 0 topc 1 botc 0}
device input_dummy sky130_fd_pr__nfet_01v8_lvt {w 5 l 4 nf 1 guard 0 topc 1 botc 0}
# 12.68 um segments: eight in series match one 110 um instance, heads included
set segment 12.68
device degeneration sky130_fd_pr__res_high_po_2p85 [list l $segment nx 10 guard 0]

load $cell

# floorplan

set W 127.2
set H 34.2
set rail_top 1.2
set vdda_bottom 33.0

# Mirror array

# Two rows of six units, D A B B A D over D B A A B D. A unit is a 7-finger slice of the
# mirror device beside an 8-finger slice of its cascode; the left three face right and the
# right three are mirror images, so each side also shares the centroid within a device.
set x0 1.6
set unit_width 18.83
set unit_pitch 19.43
set mp_pitch 1.79
set mc_pitch 0.64
set row(1) 29.88
set row(2) 23.88
set order(1) {D A B B A D}
set order(2) {D B A A B D}
set xc [expr {$x0 + 2 * $unit_pitch + $unit_width + 0.3}]
set array_right [expr {$x0 + 5 * $unit_pitch + $unit_width}]

array set cascode {A cascode_in B cascode_out}
array set drain {A mirror_gate B NB}

# metal2 tracks across each row, relative to the row's cell centre
array set track {switched_supply 1.75 cascode_in 0.95 cascode_out 0.15 mirror_gate -0.65 NB -1.45}

# metal3 risers at the array centre, shared by both rows and the lower devices
array set riser {}
foreach net {switched_supply cascode_in cascode_out mirror_gate NB} offset {-1.6 -0.8 0 0.8 1.6} {
    set riser($net) [expr {$xc + $offset}]
}

set count 0
foreach r {1 2} {
    set y $row($r)
    for {set i 0} {$i < 6} {incr i} {
        set side [lindex $order($r) $i]
        set left [expr {$x0 + $i * $unit_pitch}]
        if {$i < 3} {
            set xp [expr {$left + 6.41}]
            set xm [expr {$left + 16.125}]
            set supply_parity 0
        } else {
            set xm [expr {$left + 2.705}]
            set xp [expr {$left + 12.42}]
            set supply_parity 1
        }
        incr count
        place unit_mp XP$count $xp $y
        place unit_mc XC$count $xm $y

        if {$side eq "D"} {
            # dummy: every strip and gate on VDDA, metal1 over the whole unit
            continue
        }

        # mirror slice: sources on switched_supply, drains on the cascode node
        for {set k 0} {$k <= 7} {incr k} {
            set x [expr {$xp + ($k - 3.5) * $mp_pitch}]
            set net [expr {$k % 2 == $supply_parity ? "switched_supply" : $cascode($side)}]
            via1 $x [expr {$y + $track($net)}]
        }
        # cascode slice: both end strips on the cascode node
        for {set k 0} {$k <= 8} {incr k} {
            set x [expr {$xm + ($k - 4) * $mc_pitch}]
            set net [expr {$k % 2 == 0 ? $cascode($side) : $drain($side)}]
            via1 $x [expr {$y + $track($net)}]
        }
    }

    # tracks, gate line and risers
    set first [expr {$x0 + $unit_pitch}]
    set last [expr {$x0 + 4 * $unit_pitch + $unit_width}]
    foreach net {switched_supply cascode_in cascode_out mirror_gate NB} {
        set yt [expr {$y + $track($net)}]
        rect m2 [expr {$first + 0.1}] [expr {$yt - 0.2}] [expr {$last - 0.1}] [expr {$yt + 0.2}]
        via2 $riser($net) $yt
    }
    rect m1 [expr {$first + 0.2}] [expr {$y + 2.525}] [expr {$last - 0.2}] [expr {$y + 2.755}]
    via1 $riser(mirror_gate) [expr {$y + 2.64}]
    via2 $riser(mirror_gate) [expr {$y + 2.64}]
}

# dummy columns: both rows under one metal1 sheet, tied to the ring and the VDDA rail
foreach left [list $x0 [expr {$x0 + 5 * $unit_pitch}]] {
    rect m1 $left [expr {$row(2) - 2.68}] [expr {$left + $unit_width}] $vdda_bottom
}
rect m1 1.1 [expr {$row(2) - 2.68}] $x0 $vdda_bottom

# n-well and its tap ring, shared with the header and the enable inverter's PMOS
set ring_bottom 20.2
set ring_top 33.2
set ring_right 126.365
rect nwell 0.42 19.9 [expr {$ring_right + 0.68}] 34.0
tap ns 0.6 $ring_bottom [expr {$ring_right + 0.5}] [expr {$ring_bottom + 0.5}]
tap ns 0.6 $ring_top [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
tap ns 0.6 $ring_bottom 1.1 [expr {$ring_top + 0.5}]
tap ns $ring_right $ring_bottom [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
rect m1 0 $vdda_bottom $W $H

# Header MH: drains on the row 1 switched_supply track, sources on a VDDA track to the ring.
# Its gate contacts alternate top and bottom, so both gate lines are joined at its right end.
set xh [expr {$array_right + 0.8 + 3.385}]
set yh $row(1)
place header XMH $xh $yh
for {set k 0} {$k <= 12} {incr k} {
    set x [expr {$xh + ($k - 6) * 0.54}]
    if {$k % 2} {
        via1 $x [expr {$yh + $track(switched_supply)}]
    } else {
        via1 $x [expr {$yh - 0.65}]
    }
}
rect m2 [expr {$x0 + 4 * $unit_pitch + $unit_width - 0.2}] [expr {$yh + 1.55}] [expr {$xh + 2.83}] [expr {$yh + 1.95}]
rect m2 [expr {$xh - 3.37}] [expr {$yh - 0.85}] [expr {$ring_right + 0.4}] [expr {$yh - 0.45}]
via1 [expr {$ring_right + 0.25}] [expr {$yh - 0.65}]
rect m1 [expr {$xh - 3.135}] [expr {$yh + 2.705}] [expr {$xh + 3.9}] [expr {$yh + 2.935}]
rect m1 [expr {$xh - 3.135}] [expr {$yh - 2.935}] [expr {$xh + 3.9}] [expr {$yh - 2.705}]
rect m1 [expr {$xh + 3.6}] [expr {$yh - 2.935}] [expr {$xh + 3.9}] [expr {$yh + 2.935}]

# enable inverter PMOS MI1 below the header
set xi 121.0
set yi 23.5
place inv_p XMI1 $xi $yi
rect m1 [expr {$xi + 0.105}] 23.8 [expr {$ring_right + 0.1}] 24.1
rect m1 [expr {$xi - 0.335}] 24.0 [expr {$xi - 0.105}] [expr {$yh - 2.8}]
rect m1 119.3 24.4 [expr {$xi - 0.105}] 24.7
via1 119.45 24.55 0.15 0.16
via1 $xi 22.36 0.15 0.16

# Lower devices

# VSS rail and its substrate tap
rect m1 0 0 $W $rail_top
tap ps 0.3 0.3 [expr {$W - 0.3}] 0.9

# R1: eight segments in series between input_source and VSS, a dummy segment at each side.
# Both string ends are bottom heads: input_source on the right, VSS on the left.
set xr 17.41
set yr 10.32
set res_pitch 3.33
place degeneration XR1 $xr $yr
proc head_x {k} {global xr res_pitch; expr {$xr + ($k - 4.5) * $res_pitch}}
foreach {k end} {1 top 2 bottom 3 top 4 bottom 5 top 6 bottom 7 top} {
    set y1 [expr {$end eq "top" ? $yr + 6.315 : $yr - 8.36}]
    rect m1 [expr {[head_x $k] - 1.405}] $y1 [expr {[head_x [expr {$k + 1}]] + 1.405}] [expr {$y1 + 2.045}]
}
# dummies covered in metal1 from head to head
foreach k {0 9} {
    rect m1 [expr {[head_x $k] - 1.405}] $rail_top [expr {[head_x $k] + 1.405}] [expr {$yr + 8.36}]
}
rect m1 [expr {[head_x 1] - 1.405}] $rail_top [expr {[head_x 1] + 1.405}] [expr {$yr - 6.315}]
set y_source 3.0
via1 [head_x 8] $y_source 0.16 0.16

# MN1: eight fingers with drains inside, a one-finger dummy on its own diffusion at each end
set xn $xc
set yn 4.6
set input_pitch 4.29
place input XMN1 $xn $yn
foreach offset {-20.195 20.195} name {XMN1L XMN1R} {
    set x [expr {$xn + $offset}]
    place input_dummy $name $x $yn
    rect m1 [expr {$x - 2.26}] $rail_top [expr {$x + 2.26}] [expr {$yn + 2.735}]
}
set y_drain [expr {$yn + 1.5}]
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$xn + ($k - 4) * $input_pitch}]
    via1 $x [expr {$k % 2 ? $y_drain : $y_source}]
}
rect m2 [expr {[head_x 8] - 0.2}] [expr {$y_source - 0.2}] [expr {$xn + 4 * $input_pitch + 0.2}] [expr {$y_source + 0.2}]
rect m2 [expr {$xn - 3 * $input_pitch - 0.2}] [expr {$y_drain - 0.2}] [expr {$xn + 3 * $input_pitch + 0.2}] [expr {$y_drain + 0.2}]
via2 $riser(mirror_gate) $y_drain
rect m1 [expr {$xn - 17.0}] [expr {$yn + 2.505}] [expr {$xn + 17.0}] [expr {$yn + 2.735}]

# Power-down clamps MD1 to MD4 and the inverter NMOS MI2: sources up to a tapped VSS strap,
# drains up on metal2 to their tracks. The leftmost clamp takes the lowest track, so that
# no drain riser crosses another clamp's track.
set ys 4.0
set vss_strap 5.6
tap ps 86.5 $vss_strap 125.9 [expr {$vss_strap + 0.5}]
rect m1 125.4 $rail_top 125.9 [expr {$vss_strap + 0.5}]
set y_track 7.0
foreach name {XMD1 XMD3 XMD4 XMD2} net {switched_supply cascode_in cascode_out mirror_gate} x {88.0 92.0 96.0 100.0} {
    place clamp $name $x $ys
    rect m1 [expr {$x + 0.105}] [expr {$ys + 0.2}] [expr {$x + 0.335}] $vss_strap
    via1 [expr {$x - 0.22}] [expr {$ys + 0.16}]
    rect m2 [expr {$x - 0.35}] [expr {$ys + 0.16}] [expr {$x - 0.09}] [expr {$y_track + 0.2}]
    rect m2 $riser($net) [expr {$y_track - 0.2}] [expr {$x - 0.09}] [expr {$y_track + 0.2}]
    via2 $riser($net) $y_track
    set low($net) $y_track
    set y_track [expr {$y_track + 0.8}]
}
rect m1 87.5 [expr {$ys - 0.445}] 119.6 [expr {$ys - 0.215}]

set xi2 120.8
place inv_n XMI2 $xi2 $ys
rect m1 [expr {$xi2 + 0.105}] [expr {$ys + 0.6}] [expr {$xi2 + 0.335}] $vss_strap
rect m1 [expr {$xi2 - 0.335}] [expr {$ys + 0.6}] [expr {$xi2 - 0.105}] [expr {$ys + 1.2}]
rect m1 119.3 [expr {$ys + 0.9}] [expr {$xi2 - 0.105}] [expr {$ys + 1.2}]
via1 119.45 [expr {$ys + 1.05}] 0.15 0.16
via1 119.45 [expr {$ys - 0.33}] 0.15 0.16
via1 $xi2 [expr {$ys - 0.70}] 0.15 0.16

# enable_n and EN down across the ring on metal2
rect m2 119.3 [expr {$ys - 0.49}] 119.6 24.71
rect m2 [expr {$xi2 - 0.15}] [expr {$ys - 0.86}] [expr {$xi + 0.15}] [expr {$ys - 0.54}]
rect m2 [expr {$xi - 0.15}] [expr {$ys - 0.86}] [expr {$xi + 0.15}] 22.52

# risers from row 1 down to the lowest via of each net
foreach net {switched_supply cascode_in cascode_out mirror_gate NB} {
    set bottom [expr {$net eq "NB" ? $row(2) + $track(NB) : ($net eq "mirror_gate" ? $y_drain : $low($net))}]
    rect m3 [expr {$riser($net) - 0.2}] [expr {$bottom - 0.2}] [expr {$riser($net) + 0.2}] [expr {$row(1) + ($net eq "mirror_gate" ? 2.84 : $track($net) + 0.2)}]
}

# ports, in the order of the schematic, and the nets that the testbench probes
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    VDDA m1 0 $vdda_bottom $W $H \
    VSS m1 0 0 $W $rail_top \
    VG m1 [expr {$xn - 1.0}] [expr {$yn + 2.505}] [expr {$xn + 1.0}] [expr {$yn + 2.735}] \
    EN m2 [expr {$xi - 0.15}] 10.0 [expr {$xi + 0.15}] 10.5 \
    NB m3 [expr {$riser(NB) - 0.2}] $row(2) [expr {$riser(NB) + 0.2}] [expr {$row(2) + 0.5}] \
] {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make [incr index]
}
foreach {name layer x y} [list \
    mirror_gate m3 $riser(mirror_gate) 15.0 \
    input_source m2 [expr {$xn - 10.0}] $y_source \
    switched_supply m2 [expr {$xh - 4.0}] [expr {$yh + 1.75}] \
] {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

select top cell
puts "$cell bbox [box values]"
writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
