# input_mux: select logic in the lower rows, the two transmission gates and the clamp above VDDA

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
array set track {SEL 3.4 TMB 3.9 EN 4.4 TM 4.9}

# switch gate contacts, VG bar and upper VSS rail
set pgate_y 8.75
set ngate_y 16.45
set bar_y 13.6
set vss_bottom 16.9

# the VIN gate sits left of VG and the VFORCE gate is its mirror image
set gate_offset 1.6
set vin_x [expr {$centre - $gate_offset}]
set vforce_x [expr {$centre + $gate_offset}]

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
    gate_contact $x $track($net)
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

# select logic, SELV side on the left and SELF side on the right
set pitch 1.4
for {set k 0} {$k < 8} {incr k} {set logic_x($k) [expr {1.2 + $k * $pitch}]}
column mn5 mp5 0.42 $logic_x(0) SEL
column mn3 mp3 0.84 $logic_x(1) EN
column mn4 mp4 0.84 $logic_x(2) TMB
column mn2 mp2 0.42 $logic_x(3) TM
column mn1 mp1 0.42 $logic_x(4) EN
column mn7 mp7 0.84 $logic_x(5) TM
column mn6 mp6 0.84 $logic_x(6) EN
column mn8 mp8 0.42 $logic_x(7) SEL

# transmission gates and clamp
set pmos_y 11.2
set nmos_y 15.0
device mpv pfet_01v8_lvt 4 0.35 $vin_x $pmos_y
device mnv nfet_01v8_lvt 2 0.15 $vin_x $nmos_y
device mpf pfet_01v8_lvt 4 0.35 $vforce_x $pmos_y h
device mnf nfet_01v8_lvt 2 0.15 $vforce_x $nmos_y h
# the clamp lies across, so that its drain faces the VG bar and its source the VSS rail
set clamp_y 14.6
device mcl nfet_01v8 0.42 0.15 $centre $clamp_y 90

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
    mn5 left mp5 left mn4 right mp3 right mp4 right
    mn2 right mp2 right mn1 left mp1 left
    mn7 left mp7 left mp6 left mn8 right mp8 right
} {
    to_rail $name $side
}

# NAND series nodes NV and NF, strip to strip
foreach {left right} {mn3 mn4 mn7 mn6} {
    set y [expr {[device_bottom $left] + 0.1}]
    rect metal1 [expr {[strip_x $left right]-0.115}] $y [expr {[strip_x $right left]+0.115}] [expr {$y+0.3}]
}

# SELVB and SELFB: NAND outputs to the inverter gates, and up to the PMOS gate of each switch
drain_column mn3 mp3 left SEL
drain_column mn6 mp6 right SEL
foreach {name side gate_x} [list mp4 left $vin_x mp7 right $vforce_x] {
    set x [strip_x $name $side]
    via1 $x $pmos_via 1
    via1 $x $track(SEL)
    metal2_column $x $track(SEL) $pgate_y
    metal2_row [expr {min($x, $gate_x)}] [expr {max($x, $gate_x)}] $pgate_y
}
track_wire SEL $logic_x(0) [strip_x mp4 left]
track_wire SEL [strip_x mp7 right] $logic_x(7)

# TMB
drain_column mn2 mp2 left TMB
track_wire TMB $logic_x(2) [strip_x mn2 left]

# EN and TM come in on their tracks from the left and right edges
track_wire EN 0.2 $logic_x(6)
track_wire TM $logic_x(3) [expr {$width-0.2}]

# SELV and SELF: inverter outputs up the outer columns to the NMOS gate of each switch
foreach {nmos pmos side gate_x} [list mn5 mp5 right $vin_x mn8 mp8 left $vforce_x] {
    set x [drain_column $nmos $pmos $side]
    metal2_column $x $pmos_via $ngate_y
    metal2_row [expr {min($x, $gate_x)}] [expr {max($x, $gate_x)}] $ngate_y
}

# ENB: up the middle to the clamp gate
set enb_x [drain_column mn1 mp1 right]
metal2_column $enb_x $pmos_via $clamp_y

# switch gates
foreach x [list $vin_x $vforce_x] {
    rect poly [expr {$x-0.175}] $pgate_y [expr {$x+0.175}] [device_bottom mpv]
    gate_via $x $pgate_y 0.35
    rect poly [expr {$x-0.075}] [device_top mnv] [expr {$x+0.075}] $ngate_y
    gate_via $x $ngate_y 0.15
}
rect poly [expr {$centre+0.3}] [expr {$clamp_y-0.075}] $enb_x [expr {$clamp_y+0.075}]
gate_via $enb_x $clamp_y

# VIN, VG and VFORCE: each PMOS strip joined to the NMOS strip above it, VG bar between the gates
set bar_low [expr {$bar_y-0.2}]
set bar_high [expr {$bar_y+0.2}]
foreach {pmos nmos side} {mpv mnv left mpv mnv right mpf mnf left mpf mnf right} {
    set x1 [strip_x $pmos $side]
    set x2 [strip_x $nmos $side]
    rect metal1 [expr {min($x1, $x2)-0.115}] [device_top $pmos] [expr {max($x1, $x2)+0.115}] [device_bottom $nmos]
}
rect metal1 0 $bar_low [expr {[strip_x mnv left]+0.115}] $bar_high
rect metal1 [expr {[strip_x mnv right]-0.115}] $bar_low [expr {[strip_x mnf left]+0.115}] $bar_high
rect metal1 [expr {[strip_x mnf right]-0.115}] $bar_low $width $bar_high

# clamp drain down to the VG bar, source up to the VSS rail
rect metal1 [expr {$centre-0.11}] $bar_high [expr {$centre+0.11}] [expr {$clamp_y-0.3}]
rect metal1 [expr {$centre-0.11}] [expr {$clamp_y+0.3}] [expr {$centre+0.11}] [expr {$vss_bottom+0.2}]

# ports, in the order of the schematic
set index 0
foreach {name x1 y1 x2 y2} [list \
    VDDA 0.2 $vdd_bottom 1.2 $vdd_top \
    VSS 0.2 0 1.2 $vss_top \
    VIN 0 $bar_low 0.3 $bar_high \
    VFORCE [expr {$width-0.3}] $bar_low $width $bar_high \
    EN 0 [expr {$track(EN)-0.15}] 0.3 [expr {$track(EN)+0.15}] \
    TM [expr {$width-0.3}] [expr {$track(TM)-0.15}] $width [expr {$track(TM)+0.15}] \
    VG [expr {$centre-0.3}] $bar_low [expr {$centre+0.3}] $bar_high \
] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    port make [incr index]
}

select top cell
writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
