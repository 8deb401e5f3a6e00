# tail_mirror: NMOS tail mirror (common-centroid array) with its power-down switch

# start from nothing, because load would pick up the copy of an earlier run
foreach old [glob -nocomplain tail_mirror*.mag] { file delete $old }
drc off
units microns
load tail_mirror
cellname filepath tail_mirror .

# helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 centred at (x, y), with metal pads stretched vertically for the end enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# substrate or well tap strip, contacts inset by 0.2 um
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# device centred on its gate at (x, y); gate contacts top and bottom keep the cell symmetric
proc device {name type w l x y} {
    box 0 0 0 0
    set params [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 1]]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc label_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# floorplan
set width 35.5
set height 17.9
set centre 20.5
set row2 4.6
set row1 11.68
set channel [expr {($row1 + $row2) / 2.0}]
set ring_in 13.7
set ring_out 14.5
set ring_top 15.6

# unit array, columns from the left: dummy D A B B A D dummy (top), dummy D B A A B D dummy (bottom)
set offsets {-11.8 -8.6 -5.4 -2.2 2.2 5.4 8.6 11.8}
set nets(1) {X NB TAIL1 TAIL2 TAIL2 TAIL1 NB X}
set nets(2) {X NB TAIL2 TAIL1 TAIL1 TAIL2 NB X}

# metal2 track of each net, relative to its row centre
set track(2,VSS) -1.6
set track(2,TAIL2) 0.0
set track(2,TAIL1) 1.6
set track(1,TAIL2) -1.6
set track(1,TAIL1) 0.0
set track(1,VSS) 1.6

# risers in the centre gap, TAIL1 left and TAIL2 right of the centre line
set riser(TAIL1) [expr {$centre - 0.4}]
set riser(TAIL2) [expr {$centre + 0.4}]

# instance names follow the schematic
array set prefix {NB MD TAIL1 MA TAIL2 MB X DUMMY}
array set count {NB 0 TAIL1 0 TAIL2 0 X 0}

foreach row {1 2} {
    set yc [set row$row]
    # gate contacts that face the channel
    set inner [expr {$row == 1 ? -1 : 1}]
    for {set col 0} {$col < 8} {incr col} {
        set x [expr {$centre + [lindex $offsets $col]}]
        set net [lindex $nets($row) $col]
        set name $prefix($net)[incr count($net)]
        device $name sky130_fd_pr__nfet_01v8 5 2 $x $yc

        # drains face the centre line
        set side [expr {$col < 4 ? 1 : -1}]
        set drain [expr {$x + $side * 1.145}]
        set source [expr {$x - $side * 1.145}]
        set y_in1 [expr {$yc + $inner * 2.4}]
        set y_in2 [expr {$yc + $inner * 2.89}]

        if {$net eq "X"} {
            # dummy: gate, source and drain all tied to the ring
            rect metal1 [expr {$x - 1.26}] [expr {min($y_in1, $y_in2)}] \
                [expr {$x + 1.26}] [expr {max($y_in1, $y_in2)}]
            if {$col == 0} {
                rect metal1 [expr {$centre - $ring_in}] [expr {$yc - 0.5}] [expr {$x - 1.03}] [expr {$yc + 0.5}]
            } else {
                rect metal1 [expr {$x + 1.03}] [expr {$yc - 0.5}] [expr {$centre + $ring_in}] [expr {$yc + 0.5}]
            }
            continue
        }

        via1 $source [expr {$yc + $track($row,VSS)}]
        if {$net eq "NB"} {
            # diode: drain strap joins the gate contact and runs across the channel to the other row
            if {$row == 2} {
                set x1 [expr {$side > 0 ? $x + 0.84 : $x - 1.26}]
                rect metal1 $x1 [expr {$row2 + 2.4}] [expr {$x1 + 0.42}] [expr {$row1 - 2.4}]
                via1 [expr {$x1 + 0.21}] $channel
            }
        } else {
            via1 $drain [expr {$yc + $track($row,$net)}]
        }
    }
}

# row buses on metal2
foreach row {1 2} {
    set yc [set row$row]
    set y [expr {$yc + $track($row,VSS)}]
    rect metal2 [expr {$centre - $ring_out}] [expr {$y - 0.5}] [expr {$centre + $ring_out}] [expr {$y + 0.5}]
    via1 [expr {$centre - ($ring_in + $ring_out) / 2.0}] $y
    via1 [expr {$centre + ($ring_in + $ring_out) / 2.0}] $y
    foreach net {TAIL1 TAIL2} {
        set y [expr {$yc + $track($row,$net)}]
        # the centre pair needs a short bus, the outer pair a long one
        if {[lindex $nets($row) 3] eq $net} {
            set half 1.355
        } else {
            set half 4.555
        }
        rect metal2 [expr {$centre - $half}] [expr {$y - 0.5}] [expr {$centre + $half}] [expr {$y + 0.5}]
        via1 $riser($net) $y
    }
}

# tail risers: metal1 through the array, metal2 to the top edge.
# Both run the full height of both rows (TAIL1 below its lowest via as a stub), so that
# each passes the same stripes and buses and the two tails load alike.
set riser_bottom [expr {$row2 - 2.5}]
foreach net {TAIL1 TAIL2} {
    set x $riser($net)
    rect metal1 [expr {$x - 0.2}] $riser_bottom [expr {$x + 0.2}] 15.2
    via1 $x 14.97
    rect metal2 [expr {$x - 0.2}] 14.8 [expr {$x + 0.2}] $height
}

# gate line in the channel, on local interconnect under the risers
rect locali [expr {$centre - 9.6}] [expr {$row2 + 2.86}] [expr {$centre + 9.6}] [expr {$row1 - 2.86}]

# NB line on metal2, from the switch MH to the right edge
rect metal2 4.55 [expr {$channel - 0.25}] $width [expr {$channel + 0.25}]

# substrate ring and VSS rail
tap psubdiff psubdiffcont 0.3 0.2 [expr {$width - 0.3}] 1.0
tap psubdiff psubdiffcont [expr {$centre - $ring_out}] 0.2 [expr {$centre - $ring_in}] [expr {$ring_top + 0.8}]
tap psubdiff psubdiffcont [expr {$centre + $ring_in}] 0.2 [expr {$centre + $ring_out}] [expr {$ring_top + 0.8}]
tap psubdiff psubdiffcont [expr {$centre - $ring_out}] $ring_top [expr {$centre + $ring_out}] [expr {$ring_top + 0.8}]
rect metal1 0 0 $width 1.2

# EN inverter and power-down switch
device MP1 sky130_fd_pr__pfet_01v8 0.84 0.15 1.5 13.9
device MN1 sky130_fd_pr__nfet_01v8 0.42 0.15 1.5 11.0
device MH sky130_fd_pr__nfet_01v8 0.42 0.15 4.2 $channel

# n-well and its tap under the VDDA rail
rect nwell 0.3 12.75 3.2 $height
tap nsubdiff nsubdiffcont 0.6 17.0 3.0 17.7
rect metal1 0 16.9 $width $height

# sources to the rails
rect metal1 0.5 13.75 1.395 14.05
rect metal1 0.5 13.75 0.8 17.0
rect metal1 0.5 10.85 1.395 11.15
rect metal1 0.5 1.0 0.8 11.15
set y $channel
rect metal1 3.3 [expr {$y - 0.16}] 4.095 [expr {$y + 0.16}]
rect metal1 3.3 1.0 3.6 [expr {$y + 0.16}]

# EN to both gates
rect metal1 1.355 11.415 1.645 13.275
via1 1.5 12.45
rect metal2 0 12.28 1.63 12.62

# ENB from the inverter drains to the switch gate
rect metal1 1.605 13.75 2.4 14.05
rect metal1 1.605 10.85 2.4 11.15
rect metal1 2.1 [expr {$y + 0.415}] 2.4 14.05
rect metal1 2.1 [expr {$y + 0.415}] 4.345 [expr {$y + 0.645}]

# switch drain to NB
rect metal1 4.305 [expr {$y - 0.16}] 4.95 [expr {$y + 0.16}]
via1 4.75 $y

# the unused gate contacts alone are under the metal1 minimum area, so they are enlarged
rect metal1 4.055 [expr {$y - 0.70}] 4.345 [expr {$y - 0.37}]
rect metal1 1.355 10.30 1.645 10.63
rect metal1 1.355 14.525 1.645 14.855

# ports
label_port VSS metal1 0 0 $width 1.2
label_port VDDA metal1 0 16.9 $width $height
label_port EN metal2 0 12.28 0.4 12.62
label_port NB metal2 [expr {$width - 0.4}] [expr {$channel - 0.25}] $width [expr {$channel + 0.25}]
label_port TAIL1 metal2 [expr {$riser(TAIL1) - 0.2}] [expr {$height - 0.4}] [expr {$riser(TAIL1) + 0.2}] $height
label_port TAIL2 metal2 [expr {$riser(TAIL2) - 0.2}] [expr {$height - 0.4}] [expr {$riser(TAIL2) + 0.2}] $height

# generated cells get names of this block, because three blocks share the output folder
foreach child [cellname list children tail_mirror] {
    cellname rename $child tail_mirror_[string map {sky130_fd_pr__ ""} $child]
}

select top cell
puts "tail_mirror bbox [box values]"
writeall force
gds write tail_mirror.gds
quit -noprompt
