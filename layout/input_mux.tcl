# input_mux: select logic in the lower rows, the three transmission gates and the clamp above VDDA

set cell input_mux
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] {file delete $old}
load $cell
drc off

# outline (um)
set width 12.2
set height 17.9
set centre [expr {$width / 2.0}]

# logic rows and their channel
set vss_top 1.0
set nmos_top 2.6
set nmos_via 2.39
set pmos_bottom 5.7
set pmos_via 5.91
set vdd_bottom 7.2
set vdd_top 8.2
array set track {SEL 3.2 TMB 3.7 TSEL 3.7 EN 4.2 TM 4.7 TSELB 5.2}

# switch gate contacts, VG bar and upper VSS rail
set pgate_y 8.75
set ngate_y 16.45
set bar_y 13.6
set vss_bottom 16.9

# the VIN gate sits left of VG and the VFORCE gate is its mirror image; the VPTAT gate is on the centre line
set gate_offset 2.6
set vin_x [expr {$centre - $gate_offset}]
set vforce_x [expr {$centre + $gate_offset}]
set ptat_pgate_y 10.8
set ptat_ngate_y 15.45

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

proc gate_via {x y {poly_width 0.33}} {
    gate_contact $x $y $poly_width
    rect metal1 [expr {$x-0.17}] [expr {$y-0.15}] [expr {$x+0.17}] [expr {$y+0.15}]
    via1 $x $y
}

# Poly pad of a logic gate on its track, 0.27 um wide across the gate line so that it
# clears the neighbouring gate 0.44 um away
proc track_contact {x y} {
    rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    rect locali [expr {$x-0.085}] [expr {$y-0.175}] [expr {$x+0.085}] [expr {$y+0.175}]
    rect polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

proc metal2_column {x y1 y2} {
    rect metal2 [expr {$x-0.13}] [expr {$y1-0.18}] [expr {$x+0.13}] [expr {$y2+0.18}]
}

# a row ends 0.18 um past the via centre, as a column does, for the via1 enclosure
proc metal2_row {x1 x2 y} {
    rect metal2 [expr {$x1-0.18}] [expr {$y-0.15}] [expr {$x2+0.18}] [expr {$y+0.15}]
}

proc track_wire {net x1 x2} {
    global track
    set y $track($net)
    rect metal1 [expr {$x1-0.2}] [expr {$y-0.15}] [expr {$x2+0.2}] [expr {$y+0.15}]
}

proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 [expr {$y1+0.085}] $x2 [expr {$y2-0.085}]
    rect $cont [expr {$x1+0.12}] [expr {$y1+0.165}] [expr {$x2-0.12}] [expr {$y2-0.165}]
    rect viali [expr {$x1+0.12}] [expr {$y1+0.165}] [expr {$x2-0.12}] [expr {$y2-0.165}]
}

# Place one generated transistor centred at x y. The generated cell takes the
# block's name as prefix, since all blocks share one layout folder.
proc device {name type w l x y {orient 0}} {
    global cell device_l device_x device_y device_w device_kind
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
    getcell ${cell}_$name $orient child 0 0
    identify $name
    set device_l($name) $l
    set device_x($name) $x
    set device_y($name) $y
    set device_w($name) $w
    set device_kind($name) [string index $type 0]
}

proc strip_x {name side} {
    global device_l device_x
    set offset [expr {$device_l($name) / 2.0 + 0.145}]
    if {$side eq "left"} {return [expr {$device_x($name) - $offset}]}
    return [expr {$device_x($name) + $offset}]
}

proc device_bottom {name} {
    global device_y device_w
    return [expr {$device_y($name) - $device_w($name) / 2.0}]
}

proc device_top {name} {
    global device_y device_w
    return [expr {$device_y($name) + $device_w($name) / 2.0}]
}

# logic source strip run straight into its rail
proc to_rail {name side} {
    global device_kind vss_top vdd_bottom
    set x [strip_x $name $side]
    if {$device_kind($name) eq "n"} {
        rect metal1 [expr {$x-0.115}] [expr {$vss_top-0.2}] [expr {$x+0.115}] [device_bottom $name]
    } else {
        rect metal1 [expr {$x-0.115}] [device_top $name] [expr {$x+0.115}] [expr {$vdd_bottom+0.2}]
    }
}

# One logic column: NMOS and PMOS on one gate line, contacted on the track of its net
proc column {nmos pmos nmos_w x net} {
    global nmos_top pmos_bottom track
    device $nmos nfet_01v8 $nmos_w 0.15 $x [expr {$nmos_top - $nmos_w / 2.0}]
    device $pmos pfet_01v8 0.84 0.15 $x [expr {$pmos_bottom + 0.42}]
    rect poly [expr {$x-0.075}] $nmos_top [expr {$x+0.075}] $pmos_bottom
    track_contact $x $track($net)
}

# A group of columns on one run of diffusion. Each generated device overlaps its
# neighbour on their common strip, which both cells draw alike. Groups are 0.7 um
# apart, strip to strip.
set gate_pitch 0.44
set group_gap 0.7
proc group {x columns} {
    global gate_pitch group_gap
    foreach {nmos pmos nmos_w net} $columns {
        column $nmos $pmos $nmos_w $x $net
        set x [expr {$x + $gate_pitch}]
    }
    return [expr {$x + $group_gap}]
}

# NMOS and PMOS strips on one side of a column tied on metal2, with a via to a track
proc drain_column {nmos pmos side {net ""}} {
    global track nmos_via pmos_via
    set x [strip_x $nmos $side]
    via1 $x $nmos_via 1
    via1 $x $pmos_via 1
    metal2_column $x $nmos_via $pmos_via
    if {$net ne ""} {via1 $x $track($net)}
    return $x
}

# select logic: SELV side on the left, SELF side its mirror image, TM, EN, TSEL and SELT in the middle
set x 1.14
set x [group $x {mn5 mp5 0.42 SEL}]
set x [group $x {mn9 mp9 0.84 TSELB mn4 mp4 0.84 TMB mn3 mp3 0.84 EN}]
set x [group $x {mn2 mp2 0.42 TM mn1 mp1 0.42 EN}]
set x [group $x {mn12 mp12 0.84 EN mn13 mp13 0.84 TSEL}]
set x [group $x {mn14 mp14 0.42 SEL mn11 mp11 0.42 TSEL}]
set x [group $x {mn6 mp6 0.84 EN mn7 mp7 0.84 TM mn10 mp10 0.84 TSELB}]
group $x {mn8 mp8 0.42 SEL}

# transmission gates and clamp
set pmos_y 11.2
set nmos_y 15.0
device mpv pfet_01v8_lvt 4 0.35 $vin_x $pmos_y
device mnv nfet_01v8_lvt 2 0.15 $vin_x $nmos_y
device mpf pfet_01v8_lvt 4 0.35 $vforce_x $pmos_y h
device mnf nfet_01v8_lvt 2 0.15 $vforce_x $nmos_y h
# the VPTAT switch meets the VG bar as the other two do
device mpt pfet_01v8_lvt 2 0.35 $centre [expr {[device_top mpv] - 1.0}]
device mnt nfet_01v8_lvt 1 0.15 $centre [expr {[device_bottom mnv] + 0.5}]
# the clamp lies across between the VIN and VPTAT gates, its drain facing the VG bar and its source the VSS rail
set enb_x [strip_x mn1 right]
set clamp_x [expr {$enb_x - 0.6}]
set clamp_y 14.6
device mcl nfet_01v8 0.42 0.15 $clamp_x $clamp_y 90

# rails and taps
rect metal1 0 0 $width $vss_top
tap psubdiff psubdiffcont 0.3 0.25 [expr {$width-0.3}] 0.75
rect metal1 0 $vss_bottom $width $height
tap psubdiff psubdiffcont 0.3 17.15 [expr {$width-0.3}] 17.65
rect nwell 0.3 [expr {$pmos_bottom-0.5}] [expr {$width-0.3}] 13.5
rect metal1 0 $vdd_bottom $width $vdd_top
tap nsubdiff nsubdiffcont 0.6 7.45 [expr {$width-0.6}] 7.95

# both VSS rails joined on metal2 at the edges
foreach x [list 0.2 [expr {$width-0.2}]] {
    rect metal2 [expr {$x-0.2}] 0.2 [expr {$x+0.2}] [expr {$height-0.2}]
    via1 $x 0.5
    via1 $x [expr {$height-0.5}]
}

foreach {name side} {
    mn5 right mp5 right mn9 left mp9 left mp4 right
    mn2 right mp2 right mn13 right mp12 right mn14 right mp14 right
    mp7 left mn10 right mp10 right mn8 left mp8 left
} {
    to_rail $name $side
}

# SELVB, SELTB and SELFB: NAND outputs to the inverter gates on the SEL track
drain_column mn3 mp3 right SEL
drain_column mn6 mp6 left SEL
track_wire SEL $device_x(mn5) [strip_x mn3 right]
track_wire SEL [strip_x mn6 left] $device_x(mn8)
track_wire SEL [strip_x mn12 left] $device_x(mn14)

# the second PMOS drain of each NAND3, and up to the PMOS gate of the VIN and VFORCE switches
foreach {name side gate_x} [list mp4 left $vin_x mp7 right $vforce_x] {
    set x [strip_x $name $side]
    via1 $x $pmos_via 1
    via1 $x $track(SEL)
    metal2_column $x $track(SEL) $pgate_y
    metal2_row [expr {min($x, $gate_x)}] [expr {max($x, $gate_x)}] $pgate_y
}

# SELTB: the second PMOS drain of its NAND, and up to the PMOS gate of the VPTAT switch
set x [strip_x mp13 right]
via1 $x $pmos_via 1
via1 $x $track(SEL)
metal2_column $x $track(SEL) $pmos_via
set seltb_x [drain_column mn12 mp12 left SEL]
metal2_column $seltb_x $pmos_via $ptat_pgate_y
metal2_row $seltb_x $centre $ptat_pgate_y

# SELT up to its NMOS gate
set selt_x [drain_column mn14 mp14 left]
metal2_column $selt_x $pmos_via $ptat_ngate_y
metal2_row $centre $selt_x $ptat_ngate_y

# TMB and TSELB
drain_column mn2 mp2 left TMB
track_wire TMB $device_x(mn4) [strip_x mn2 left]
drain_column mn11 mp11 right TSELB
track_wire TSELB $device_x(mn9) $device_x(mn10)

# EN comes in from the left edge, TM and TSEL from the right
track_wire EN 0.2 $device_x(mn6)
track_wire TM $device_x(mn2) [expr {$width-0.2}]
track_wire TSEL $device_x(mn13) [expr {$width-0.2}]

# SELV and SELF: inverter outputs up the outer columns to the NMOS gate of each switch
foreach {nmos pmos side gate_x} [list mn5 mp5 left $vin_x mn8 mp8 right $vforce_x] {
    set x [drain_column $nmos $pmos $side]
    metal2_column $x $pmos_via $ngate_y
    metal2_row [expr {min($x, $gate_x)}] [expr {max($x, $gate_x)}] $ngate_y
}

# ENB: up beside the VIN gate to the clamp gate
drain_column mn1 mp1 right
metal2_column $enb_x $pmos_via $clamp_y

# switch gates
foreach x [list $vin_x $vforce_x] {
    rect poly [expr {$x-0.175}] $pgate_y [expr {$x+0.175}] [device_bottom mpv]
    gate_via $x $pgate_y 0.35
    rect poly [expr {$x-0.075}] [device_top mnv] [expr {$x+0.075}] $ngate_y
    gate_via $x $ngate_y 0.15
}
rect poly [expr {$centre-0.175}] $ptat_pgate_y [expr {$centre+0.175}] [device_bottom mpt]
gate_via $centre $ptat_pgate_y 0.35
rect poly [expr {$centre-0.075}] [device_top mnt] [expr {$centre+0.075}] $ptat_ngate_y
gate_via $centre $ptat_ngate_y 0.15
rect poly [expr {$clamp_x+0.3}] [expr {$clamp_y-0.075}] $enb_x [expr {$clamp_y+0.075}]
gate_via $enb_x $clamp_y

# VIN, VG and VFORCE: each PMOS strip joined to the NMOS strip above it, VG bar between the gates
set bar_low [expr {$bar_y-0.2}]
set bar_high [expr {$bar_y+0.2}]
foreach {pmos nmos side} {mpv mnv left mpv mnv right mpf mnf left mpf mnf right mpt mnt left} {
    set x1 [strip_x $pmos $side]
    set x2 [strip_x $nmos $side]
    rect metal1 [expr {min($x1, $x2)-0.115}] [device_top $pmos] [expr {max($x1, $x2)+0.115}] [device_bottom $nmos]
}
rect metal1 0 $bar_low [expr {[strip_x mnv left]+0.115}] $bar_high
rect metal1 [expr {[strip_x mnv right]-0.115}] $bar_low [expr {[strip_x mnf left]+0.115}] $bar_high
rect metal1 [expr {[strip_x mnf right]-0.115}] $bar_low $width $bar_high

# VPTAT crosses the VG bar on metal2
set ptat_low [expr {[device_top mpt] - 0.25}]
set ptat_high [expr {[device_bottom mnt] + 0.25}]
set ptat_p [strip_x mpt right]
set ptat_n [strip_x mnt right]
via1 $ptat_p $ptat_low 1
via1 $ptat_n $ptat_high 1
rect metal2 [expr {min($ptat_p, $ptat_n)-0.13}] [expr {$ptat_low-0.18}] \
    [expr {max($ptat_p, $ptat_n)+0.13}] [expr {$ptat_high+0.18}]

# clamp drain down to the VG bar, source up to the VSS rail
rect metal1 [expr {$clamp_x-0.11}] $bar_high [expr {$clamp_x+0.11}] [expr {$clamp_y-0.3}]
rect metal1 [expr {$clamp_x-0.11}] [expr {$clamp_y+0.3}] [expr {$clamp_x+0.11}] [expr {$vss_bottom+0.2}]

# ports, in the order of the schematic
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    VDDA metal1 0.2 $vdd_bottom 1.2 $vdd_top \
    VSS metal1 0.2 0 1.2 $vss_top \
    VIN metal1 0 $bar_low 0.3 $bar_high \
    VFORCE metal1 [expr {$width-0.3}] $bar_low $width $bar_high \
    VPTAT metal2 [expr {$ptat_p-0.13}] [expr {$bar_y-0.15}] [expr {$ptat_p+0.13}] [expr {$bar_y+0.15}] \
    EN metal1 0 [expr {$track(EN)-0.15}] 0.3 [expr {$track(EN)+0.15}] \
    TM metal1 [expr {$width-0.3}] [expr {$track(TM)-0.15}] $width [expr {$track(TM)+0.15}] \
    TSEL metal1 [expr {$width-0.3}] [expr {$track(TSEL)-0.15}] $width [expr {$track(TSEL)+0.15}] \
    VG metal1 [expr {$centre-0.3}] $bar_low [expr {$centre+0.3}] $bar_high \
] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr index]
}

select top cell
writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
