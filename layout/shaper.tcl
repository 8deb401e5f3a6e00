# Shaper: NMOS row on VSS, PMOS row under VDDA, routing channel between them

set cell shaper
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] {file delete $old}
load $cell
drc off

# outline and channel (um)
set width 19.0
set height 16.4
set vss_top 1.0
set vdd_bottom 15.4
set nmos_top 6.3
set pmos_bottom 11.1
set nmos_via 6.09
set pmos_via 11.31

# Channel tracks are metal1. Drains and sources reach them on metal2 columns and
# gates on poly columns, so a track reached from an NMOS gate must lie below one
# reached from a PMOS gate at the same x, or their poly pads would meet.
array set track {
    TAIL_LOW 7.1  SINK_LOW 7.1  TAIL 7.6  EN 8.1  RAIL_OUT 8.6
    EN_N 9.1  SKEW_OUT 9.6  MIRROR 10.1  DRIVE 10.1  DIFF_OUT 10.6
}

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 cut, with a metal1 pad where it lands on a device strip
proc via1 {x y {pad 0}} {
    if {$pad} {rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]}
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# poly pad with licon and mcon; the metal1 comes from the track or a pad
proc gate_contact {x y {poly_width 0.33}} {
    set half [expr {max($poly_width, 0.33) / 2.0}]
    rect poly [expr {$x-$half}] [expr {$y-0.135}] [expr {$x+$half}] [expr {$y+0.135}]
    rect locali [expr {$x-0.185}] [expr {$y-0.085}] [expr {$x+0.185}] [expr {$y+0.085}]
    rect polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# gate contact stacked up to metal2
proc gate_via {x y {poly_width 0.33}} {
    gate_contact $x $y $poly_width
    rect metal1 [expr {$x-0.17}] [expr {$y-0.15}] [expr {$x+0.17}] [expr {$y+0.15}]
    via1 $x $y
}

proc metal2_column {x y1 y2 {half 0.13}} {
    rect metal2 [expr {$x-$half}] [expr {$y1-0.18}] [expr {$x+$half}] [expr {$y2+0.18}]
}

proc track_wire {net x1 x2} {
    global track
    set y $track($net)
    rect metal1 [expr {$x1-0.2}] [expr {$y-0.15}] [expr {$x2+0.2}] [expr {$y+0.15}]
}

# Place one generated transistor with its diffusion centred at x y. The generated
# cell gets the block's name as prefix, since all blocks share one layout folder.
proc device {name type w l x y} {
    global cell device_l device_x device_y device_w
    set before [cellname list children $cell]
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set generated {}
    foreach child [cellname list children $cell] {
        if {[lsearch $before $child] < 0} {set generated $child}
    }
    select cell $name
    delete
    cellname rename $generated ${cell}_$name
    box position [um $x] [um $y]
    getcell ${cell}_$name child 0 0
    identify $name
    set device_l($name) $l
    set device_x($name) $x
    set device_y($name) $y
    set device_w($name) $w
}

proc device_is_nmos {name} {
    global device_y
    return [expr {$device_y($name) < 10}]
}

proc strip_x {name side} {
    global device_l device_x
    set offset [expr {$device_l($name) / 2.0 + 0.145}]
    if {$side eq "left"} {return [expr {$device_x($name) - $offset}]}
    return [expr {$device_x($name) + $offset}]
}

# source strip run straight into its rail
proc to_rail {name side} {
    global device_y device_w vss_top vdd_bottom
    set x [strip_x $name $side]
    set y_low [expr {$device_y($name) - $device_w($name) / 2.0}]
    set y_high [expr {$device_y($name) + $device_w($name) / 2.0}]
    if {[device_is_nmos $name]} {
        rect metal1 [expr {$x-0.115}] [expr {$vss_top-0.2}] [expr {$x+0.115}] $y_low
    } else {
        rect metal1 [expr {$x-0.115}] $y_high [expr {$x+0.115}] [expr {$vdd_bottom+0.2}]
    }
}

# NMOS or PMOS strip carried on metal2 to a track
proc strip_to_track {name side net {via_y ""}} {
    global track nmos_via pmos_via
    set x [strip_x $name $side]
    set y $track($net)
    if {$via_y eq ""} {set via_y [expr {[device_is_nmos $name] ? $nmos_via : $pmos_via}]}
    via1 $x $via_y 1
    via1 $x $y
    if {$via_y < $y} {metal2_column $x $via_y $y} else {metal2_column $x $y $via_y}
    return $x
}

# NMOS drain tied to the PMOS drain above it, with a via to its track
proc drain_column {lower upper net {low_via ""}} {
    global track nmos_via pmos_via
    if {$low_via eq ""} {set low_via $nmos_via}
    set x_low [strip_x $lower right]
    set x_high [strip_x $upper right]
    via1 $x_low $low_via 1
    via1 $x_high $pmos_via 1
    set x [expr {($x_low + $x_high) / 2.0}]
    metal2_column $x $low_via $pmos_via [expr {0.13 + abs($x_high - $x_low) / 2.0}]
    if {$net ne ""} {via1 $x_low $track($net)}
    return $x_low
}

# gate poly from the device edge to a contact on its track
proc gate_to_track {name net} {
    global track device_x device_l nmos_top pmos_bottom
    set x $device_x($name)
    set half [expr {$device_l($name) / 2.0}]
    set y $track($net)
    if {[device_is_nmos $name]} {
        rect poly [expr {$x-$half}] $nmos_top [expr {$x+$half}] $y
    } else {
        rect poly [expr {$x-$half}] $y [expr {$x+$half}] $pmos_bottom
    }
    gate_contact $x $y $device_l($name)
    return $x
}

# gate poly shared by an NMOS and the PMOS above it
proc gate_column {lower upper net} {
    global track device_x nmos_top pmos_bottom
    set x $device_x($lower)
    rect poly [expr {$x-0.075}] $nmos_top [expr {$x+0.075}] $pmos_bottom
    gate_contact $x $track($net)
    return $x
}

# devices: NMOS tops on one line, PMOS bottoms on another
set pair_y 4.1
device m1  nfet_01v8 1 0.5 1.6 $pair_y
device m2  nfet_01v8 1 0.5 2.95 $pair_y
device m6  nfet_01v8 5 2 5.4 3.8
device m5  nfet_01v8 1 0.15 7.4 5.8
device m18 nfet_01v8 0.42 0.15 8.5 6.09
device m21 nfet_01v8 0.42 0.15 9.6 6.09
device m8  nfet_01v8 1 0.15 10.8 5.8
device m9  nfet_01v8 5 2 12.8 3.8
device m19 nfet_01v8 0.42 0.15 14.8 6.09
device m17 nfet_01v8 0.42 0.15 15.9 6.09
device m11 nfet_01v8 0.42 0.15 17.0 6.09
device m13 nfet_01v8 0.75 0.15 18.1 5.925

device m3  pfet_01v8_lvt 2 0.5 1.6 12.1
device m4  pfet_01v8_lvt 2 0.5 2.95 12.1
device m15 pfet_01v8 0.42 0.15 4.5 11.31
device m16 pfet_01v8 0.42 0.15 5.7 11.31
device m14 pfet_01v8 0.42 0.15 7.4 11.31
device m20 pfet_01v8 0.42 0.15 9.6 11.31
# M22 sits 50 nm left of M8 so that their RAIL_OUT strips line up
device m22 pfet_01v8 2 0.25 10.75 12.1
device m23 pfet_01v8 0.42 0.15 11.9 11.31
# M7 keeps its LVT implant clear of M23
device m7  pfet_01v8_lvt 4 0.5 13.4 13.1
device m10 pfet_01v8 2 0.15 17.0 12.1
device m12 pfet_01v8 1.5 0.18 18.1 11.85

# rails and taps
rect metal1 0 0 $width $vss_top
rect psubdiff 0.3 0.25 [expr {$width-0.3}] 0.75
rect locali 0.3 0.335 [expr {$width-0.3}] 0.665
rect psubdiffcont 0.42 0.415 [expr {$width-0.42}] 0.585
rect viali 0.42 0.415 [expr {$width-0.42}] 0.585

rect nwell 0.3 [expr {$pmos_bottom-0.5}] [expr {$width-0.3}] $height
rect metal1 0 $vdd_bottom $width $height
rect nsubdiff 0.6 15.65 [expr {$width-0.6}] 16.15
rect locali 0.6 15.735 [expr {$width-0.6}] 16.065
rect nsubdiffcont 0.72 15.815 [expr {$width-0.72}] 15.985
rect viali 0.72 15.815 [expr {$width-0.72}] 15.985

foreach {name side} {
    m6 left m18 right m21 left m9 left m19 right m17 left m11 left m13 left
    m3 left m4 left m15 left m16 left m14 left m20 left m23 left m7 right m10 left m12 left
} {
    to_rail $name $side
}

# D1 and D2: equal wires from the left edge, both ending between M1 and M2.
# M1 takes the upper wire and M2 the lower, each gate reaching it on a poly jog.
set join_x 2.275
set d1_y 3.1
set d2_y 2.1
set pair_bottom [expr {$pair_y - 0.5}]
foreach {name y} [list m1 $d1_y m2 $d2_y] {
    set x $device_x($name)
    rect poly [expr {$x-0.25}] [expr {$y-0.135}] [expr {$x+0.25}] $pair_bottom
    rect poly [expr {min($x, $join_x)}] [expr {$y-0.135}] [expr {max($x, $join_x)}] [expr {$y+0.135}]
    gate_via $join_x $y
    rect metal2 0 [expr {$y-0.15}] [expr {$join_x+0.18}] [expr {$y+0.15}]
}

# NB: up from the bottom edge to the gates of M6 and M9, joined over the VSS rail
set nb_y 6.6
foreach name {m6 m9} {
    set x $device_x($name)
    set half [expr {$device_l($name) / 2.0}]
    rect poly [expr {$x-$half}] $nmos_top [expr {$x+$half}] [expr {$nb_y+0.135}]
    gate_via $x $nb_y $device_l($name)
    metal2_column $x 0.18 $nb_y
}
rect metal2 $device_x(m6) 0.35 $device_x(m9) 0.65

# EN: up from the bottom edge to its track
set en_x 4.0
metal2_column $en_x 0.18 $track(EN)
via1 $en_x $track(EN)

# input pair, mirror and tail switch
set pair_via [expr {$pair_y + 0.25}]
set tail_start [strip_to_track m1 left TAIL $pair_via]
strip_to_track m2 left TAIL $pair_via
drain_column m1 m3 MIRROR $pair_via
set diff_start [drain_column m2 m4 DIFF_OUT $pair_via]
set mirror_start [gate_to_track m3 MIRROR]
gate_to_track m4 MIRROR
set mirror_end [strip_to_track m15 right MIRROR]
track_wire MIRROR $mirror_start $mirror_end

set tail_end [drain_column m5 m14 TAIL]
track_wire TAIL $tail_start $tail_end
gate_column m5 m14 EN

set tail_low_start [strip_to_track m6 right TAIL_LOW]
strip_to_track m5 left TAIL_LOW
set tail_low_end [strip_to_track m18 left TAIL_LOW]
track_wire TAIL_LOW $tail_low_start $tail_low_end

# enable and its inverse
drain_column m21 m20 EN_N
gate_column m21 m20 EN
foreach name {m15 m16 m8 m23} {gate_to_track $name EN}
track_wire EN $en_x $device_x(m23)
foreach name {m18 m22 m19 m17} {gate_to_track $name EN_N}
track_wire EN_N $device_x(m18) $device_x(m17)

# skewed stage
set diff_end [gate_to_track m7 DIFF_OUT]
strip_to_track m16 right DIFF_OUT
track_wire DIFF_OUT $diff_start $diff_end

set drive_start [strip_to_track m22 left DRIVE]
strip_to_track m23 right DRIVE
set drive_end [strip_to_track m7 left DRIVE]
track_wire DRIVE $drive_start $drive_end

set sink_start [strip_to_track m8 left SINK_LOW]
strip_to_track m9 right SINK_LOW
set sink_end [strip_to_track m19 left SINK_LOW]
track_wire SINK_LOW $sink_start $sink_end

set rail_start [drain_column m8 m22 RAIL_OUT]
strip_to_track m17 right RAIL_OUT
set rail_end [gate_column m11 m10 RAIL_OUT]
track_wire RAIL_OUT $rail_start $rail_end

# output inverters
set skew_start [drain_column m11 m10 SKEW_OUT]
set skew_end [gate_column m13 m12 SKEW_OUT]
track_wire SKEW_OUT $skew_start $skew_end
set clock_x [drain_column m13 m12 ""]
set clock_y 8.6
rect metal2 $clock_x [expr {$clock_y-0.15}] $width [expr {$clock_y+0.15}]

# ports, in the order of the schematic
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal1 0.2 $vdd_bottom 1.2 $height \
    VSS metal1 0.2 0 1.2 $vss_top \
    EN metal2 [expr {$en_x-0.13}] 0 [expr {$en_x+0.13}] 0.3 \
    D1 metal2 0 [expr {$d1_y-0.15}] 0.3 [expr {$d1_y+0.15}] \
    D2 metal2 0 [expr {$d2_y-0.15}] 0.3 [expr {$d2_y+0.15}] \
    NB metal2 [expr {$device_x(m6)-0.13}] 0 [expr {$device_x(m6)+0.13}] 0.3 \
    CLKOSC metal2 [expr {$width-0.3}] [expr {$clock_y-0.15}] $width [expr {$clock_y+0.15}] \
] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr index]
}

select top cell
writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
