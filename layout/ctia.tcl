# ctia with its overrange path, integrating capacitor, reset switch and 6 pF load
#
# coordinates are magic internal units of 5 nm. devices sit in rows across the cell's full
# width. every terminal drops in metal1 to a metal2 bus in the channel under its row; buses
# of the ports end on their metal4 rails, and nets that reach more than one channel share a
# metal3 trunk outside the capacitor zone. the capacitors lie over the rows in x 11.0 to
# 40.5, so no metal3 of the wiring runs under them.

set top ctia
source layout/common.tcl
start_cell

set cell_width [um 50.0]
set pitch_bus 110
set riser_gap 60
set pitch_riser 90

# rails, port name and x span. VPB sits next to VDD and keeps clear of VCN, because the
# supply's ripple reaches the channel wherever VPB stops following VDD
set rails {
    VSS 0.0 1.2
    VREF_F 1.6 2.1
    VBN 2.5 3.0
    VCN 3.4 3.9
    VPC 5.0 5.5
    VPB 5.9 6.4
    VDD 6.8 7.3
    OUT 9.0 9.5
    RST_N 41.0 41.5
    VSS 48.8 50.0
}
set rail_x [dict create]
foreach {net x1 x2} $rails {
    dict lappend rail_x $net [um [expr {($x1 + $x2) / 2.0}]]
}

# trunks outside the capacitor zone; IN runs inside it, in the strip left of the load
set trunk_x [dict create \
    foldout [um 42.0] foldmirror [um 42.7] sinkmirrormid [um 43.4] sinkoutmid [um 44.1] \
    tail [um 44.8] mirror [um 45.5] loadmirror [um 46.2] loadout [um 46.9] boost [um 47.6] \
    reset [um 48.3] tailmid [um 7.75] sense [um 8.45] boostcap [um 9.95] IN [um 11.3]]

proc port_net {net} {
    global rail_x
    return [dict exists $rail_x $net]
}

# painting

proc m1_pad {x y} {
    paint_rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
}

# metal2 up to metal4
proc stack_m4 {x y} {
    paint_rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    paint_rect metal3 [expr {$x - 40}] [expr {$y - 62}] [expr {$x + 40}] [expr {$y + 62}]
    via via2 $x $y 28
    via via3 $x $y 32
}

# metal2 up to metal3
proc stack_m3 {x y} {
    paint_rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    paint_rect metal3 [expr {$x - 40}] [expr {$y - 62}] [expr {$x + 40}] [expr {$y + 62}]
    via via2 $x $y 28
}

# terminals: a metal1 riser from y down to the net's bus in the row's channel (down), or a
# metal2 riser from y up to the metal1 bus over the row (up)
set terminals {}
proc terminal {row net x y {side down}} {
    global terminals
    lappend terminals [list $row $net $x $y $side]
}

# one device with its left edge at x and its origin at y; returns the next free x.
# entry: kind, generator parameters, nets, options. nets of a transistor are the stripe
# nets from the left, the gate and the body; of a resistor its top, bottom and body.
# options: gate up (gate riser rises to the bus over the row)
proc place {row x y entry} {
    global riser_gap pitch_riser wells
    lassign $entry kind parameters nets options
    set shape [device_cell $kind $parameters]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    box values $ox $y $ox $y
    getcell [dict get $shape name] child 0 0
    set zone [expr {$ox + $bx2 + $riser_gap}]

    if {$kind eq "res"} {
        lassign $nets top_net bottom_net body_net
        lassign [dict get $shape ends] top_end bottom_end
        # bottom end nearest, so the top end's run passes over the bottom riser
        set index 0
        foreach end [list $bottom_end $top_end] net [list $bottom_net $top_net] {
            set rx [expr {$zone + $index * $pitch_riser}]
            set ey [expr {$y + [lindex $end 1]}]
            paint_rect metal1 [expr {$ox + [lindex $end 0] - 25}] [expr {$ey - 25}] [expr {$rx + 23}] [expr {$ey + 25}]
            terminal $row $net $rx $ey
            incr index
        }
        set body_x [expr {$zone + 2 * $pitch_riser}]
    } else {
        set stripe_nets [lrange $nets 0 end-2]
        lassign [lrange $nets end-1 end] gate_net body_net
        set stripes [dict get $shape stripes]
        if {[llength $stripes] != [llength $stripe_nets]} {
            error "$kind $parameters: [llength $stripes] stripes, [llength $stripe_nets] nets"
        }
        foreach r $stripes net $stripe_nets {
            set sx [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2}]
            terminal $row $net $sx [expr {$y + [lindex $r 1]}]
        }
        set gate_x $zone
        set body_x [expr {$zone + $pitch_riser}]
        set gy [expr {$y + [dict get $shape gate_y]}]
        paint_rect metal1 [expr {$ox + [dict get $shape gate_x] - 12}] [expr {$gy - 23}] [expr {$gate_x + 23}] [expr {$gy + 23}]
        if {"up" in $options} {
            terminal $row $gate_net $gate_x $gy up
        } else {
            terminal $row $gate_net $gate_x $gy
        }
        if {[string match pmos* $kind]} {
            lappend wells [list $row $body_net [expr {$ox + $bx1}] [expr {$y + $by1}] [expr {$ox + $bx2}] [expr {$y + $by2}]]
        }
    }
    set ry [expr {$y + [dict get $shape ring_y]}]
    paint_rect metal1 [expr {$ox + [lindex [dict get $shape ring_x] 1]}] [expr {$ry - 23}] [expr {$body_x + 23}] [expr {$ry + 23}]
    terminal $row $body_net $body_x $ry
    return [expr {$body_x + 23 + 120}]
}

# stripe nets of a row of sink stacks: each group is two stacks of one side between two
# VSS stripes; a single stack is VSS, its mid node and its drain
proc sink_stripes {groups} {
    set nets {VSS}
    foreach g $groups {
        switch $g {
            A {lappend nets sinkmirrormid foldmirror sinkmirrormid VSS}
            B {lappend nets sinkoutmid foldout sinkoutmid VSS}
        }
    }
    return $nets
}

proc alternate {count first second} {
    set nets {}
    for {set i 0} {$i <= $count} {incr i} {lappend nets [expr {$i % 2 ? $second : $first}]}
    return $nets
}

# rows, bottom first. each row: start x, bus order from the top of its channel, entries

set rows {}

# boost sinks with the sense mirror and the boost follower
set sink_boost {w 0.42 l 2 nf 16}
lappend rows [list 0.4 {VSS OUT boost sense} [list \
    [list nmos $sink_boost [concat [alternate 16 VSS OUT] boost VSS]] \
    [list nmos {w 1 l 1 nf 1} {VSS sense sense VSS}] \
    [list nmos {w 1 l 1 nf 1} {VSS boost sense VSS}]]]
lappend rows [list 0.4 {VSS OUT boost} [list \
    [list nmos $sink_boost [concat [alternate 16 VSS OUT] boost VSS]] \
    [list nmos {w 0.42 l 1 nf 1} {VDD boost foldmirror VSS}]]]

# boost source stack, boost diode, and the boost zero as four pieces of 8.75 um in series
set row [list \
    [list pmos {w 4 l 2 nf 3} {VDD boostsource1 boostsource2 boost VPB VDD}] \
    [list nmos {w 0.42 l 16 nf 1} {VSS boost boost VSS}]]
set chain {boost zero1 zero2 zero3 boostcap}
for {set i 0} {$i < 4} {incr i} {
    lappend row [list res {w 0.35 l 8.75} [list [lindex $chain $i] [lindex $chain [expr {$i + 1}]] VSS]]
}
lappend rows [list 0.4 {VSS VDD VPB boostsource1 boostsource2 boost boostcap} $row]

# tail sources
lappend rows [list 0.4 {VDD tailmid VPB} [list \
    [list pmos {w 4 l 2 nf 20} [concat [alternate 20 VDD tailmid] VPB VDD]]]]

# tail cascodes and the mirror loads, loads interdigitated 1 2 2 1
lappend rows [list 0.4 {VDD tailmid tail VPC loadmirror loadout mirror} [list \
    [list pmos {w 4 l 1 nf 20} [concat [alternate 20 tailmid tail] VPC VDD]] \
    [list pmos {w 4 l 2 nf 6} {loadmirror VDD loadout VDD loadmirror VDD loadout mirror VDD}]]]

# pmos cascodes of the mirror interdigitated, and the sense copy
lappend rows [list 0.4 {VDD loadmirror loadout mirror OUT VPC sensemid sense} [list \
    [list pmos {w 4 l 1 nf 1} {loadmirror mirror VPC VDD}] \
    [list pmos {w 4 l 1 nf 2} {loadout OUT loadout VPC VDD}] \
    [list pmos {w 4 l 1 nf 2} {loadmirror mirror loadmirror VPC VDD}] \
    [list pmos {w 4 l 1 nf 1} {loadout OUT VPC VDD}] \
    [list pmos {w 4 l 2 nf 1} {VDD sensemid mirror VDD}] \
    [list pmos {w 4 l 1 nf 1} {sensemid sense VPC VDD}]]]

# output nmos cascodes side by side
set cascode {w 4 l 2 nf 9}
lappend rows [list 0.4 {VSS mirror OUT foldmirror foldout VCN} [list \
    [list nmos $cascode [concat [alternate 9 foldmirror mirror] VCN VSS]] \
    [list nmos $cascode [concat [alternate 9 foldout OUT] VCN VSS]]]]

# folding sinks, stacks interdigitated in pairs, the two sides in a checkerboard over four rows
set sink {w 2 l 2 nf 20}
foreach groups {{A B A B A} {B A B A B} {A B A B A} {B A B A B}} {
    lappend rows [list 0.4 {VSS VBN sinkmirrormid sinkoutmid foldmirror foldout} [list \
        [list nmos $sink [concat [sink_stripes $groups] VBN VSS]]]]
}
lappend rows [list 0.4 {VSS VBN sinkmirrormid sinkoutmid foldmirror foldout} [list \
    [list nmos {w 2 l 2 nf 2} {VSS sinkmirrormid foldmirror VBN VSS}] \
    [list nmos {w 2 l 2 nf 8} [concat [sink_stripes {B A}] VBN VSS]] \
    [list nmos {w 2 l 2 nf 2} {VSS sinkoutmid foldout VBN VSS}]]]

# input pair in two rows of 8 units of two fingers, common centroid, dummies at the ends
set unit {w 10 l 0.5 nf 2}
set dummy [list pmos_lvt $unit {tail tail tail tail tail}]
set neg [list pmos_lvt $unit {tail foldout tail IN tail}]
set pos [list pmos_lvt $unit {tail foldmirror tail VREF_F tail}]
set pair_buses {foldout foldmirror tail VSS IN VREF_F}
lappend rows [list 0.4 $pair_buses [list $dummy $pos $neg $neg $pos $pos $neg $neg $pos $dummy]]
lappend rows [list 0.4 $pair_buses [list $dummy $neg $pos $pos $neg $neg $pos $pos $neg $dummy]]

# reset switch under Cint's feedback plate, release dummy, clamps and the inverter. the
# switching gates rise to metal1 buses over the row, so no switching line crosses IN, and
# the inverter's output bus starts right of every IN terminal
lappend rows [list 12.5 {boost VSS IN VREF_F FB OUT VBN VDD reset} [list \
    [list pmos_lvt {w 6 l 0.35 nf 1} {FB IN RST_N IN} up] \
    [list pmos_lvt {w 3 l 0.35 nf 1} {IN IN reset IN} up] \
    [list nmos {w 3 l 2 nf 2} {OUT IN OUT VBN VSS}] \
    [list nmos {w 0.42 l 2 nf 4} {OUT IN OUT IN OUT boost VSS}] \
    [list nmos {w 0.42 l 0.15 nf 1} {VSS reset RST_N VSS} up] \
    [list pmos {w 0.42 l 0.15 nf 1} {VDD reset RST_N VDD} up]]]
set top_row [expr {[llength $rows] - 1}]

# capacitors, bottom first: boost capacitor, eight load units, then Cint and the boost filter
set zone_right [um 40.5]
set mims {}
proc mim_at {name net bottom_net x1 y1 parameters} {
    global mims
    set shape [device_cell mim $parameters]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$x1 - $bx1}]
    set oy [expr {$y1 - $by1}]
    box values $ox $oy $ox $oy
    getcell [dict get $shape name] child 0 0
    set r [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
    # top plate: the capm contact region; bottom plate strap in metal4 on the right
    set rects [dict get $shape rects]
    set c [lindex [dict get $rects mimcapcontact] 0]
    set plate [list [expr {$ox + [lindex $c 0]}] [expr {$oy + [lindex $c 1]}] [expr {$ox + [lindex $c 2]}] [expr {$oy + [lindex $c 3]}]]
    lappend mims [list $name $net $bottom_net $r $plate]
    return $r
}

# every bottom plate keeps 1.2 um from any other and from unrelated metal3 (capm.2b), so
# the units are 1.2 um apart. a strip under the boost capacitor carries its top plate and
# the bottom plates' VSS to metal3, and the gap under Cint holds the boost filter's drop
set plate_gap 240
set y [um 1.9]
set cap [device_cell mim {w 27 l 27}]
lassign [dict get $cap bbox] a b c d
mim_at boostcap boostcap VSS [expr {$zone_right - ($c - $a)}] $y {w 27 l 27}
set y [expr {$y + $d - $b + $plate_gap}]
set load [device_cell mim {w 19.25 l 19.25}]
lassign [dict get $load bbox] a b c d
for {set i 0} {$i < 8} {incr i} {
    mim_at load$i OUT VSS [expr {$zone_right - ($c - $a)}] $y {w 19.25 l 19.25}
    set y [expr {$y + $d - $b + $plate_gap}]
}
set y [expr {$y - $plate_gap + [um 2.9]}]
set filter [device_cell mim {w 13 l 13}]
lassign [dict get $filter bbox] a b c d
mim_at boostfilter boost VSS [expr {$zone_right - ($c - $a)}] $y {w 13 l 13}
mim_at cint IN FB [um 12.7] $y {w 9.47 l 9.47}
set mim_top [expr {$y + $d - $b}]
set cell_height [expr {$mim_top + [um 0.4]}]

# row heights, then the slack spread over the channels so that the top row ends under the
# cell's top edge with room for its metal1 buses

proc row_nets {row} {
    lassign $row start order entries
    set down {}
    set up {}
    foreach entry $entries {
        lassign $entry kind parameters nets options
        if {$kind eq "res"} {
            set list $nets
        } else {
            set list [concat [lrange $nets 0 end-2] [lindex $nets end]]
            if {"up" in $options} {
                lappend up [lindex $nets end-1]
            } else {
                lappend list [lindex $nets end-1]
            }
        }
        foreach net $list {if {$net ni $down} {lappend down $net}}
    }
    set buses $order
    if {"VSS" ni $buses} {set buses [linsert $buses 0 VSS]}
    foreach net [lsort $down] {if {$net ni $buses} {lappend buses $net}}
    return [list $buses [lsort -unique $up]]
}

proc row_extent {row} {
    lassign $row start order entries
    set low 0
    set high 0
    foreach entry $entries {
        set shape [device_cell [lindex $entry 0] [lindex $entry 1]]
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        if {$by1 < $low} {set low $by1}
        if {$by2 > $high} {set high $by2}
    }
    return [list $low $high]
}

set natural 0
set heights {}
foreach row $rows {
    lassign [row_nets $row] buses up
    lassign [row_extent $row] low high
    set h [expr {200 + [llength $buses] * $pitch_bus + 100 + $high - $low}]
    lappend heights $h
    incr natural $h
}
lassign [row_nets [lindex $rows $top_row]] buses up_nets
set upper [expr {[llength $up_nets] * $pitch_bus + 200}]
# the top row's channel lies under the gap below Cint, where the boost filter's drop
# meets its boost bus at the top of the channel; the rows below share what is left
set gap_y [expr {[lindex [lindex $mims end 3] 1] - [um 1.45]}]
set top_start [expr {$gap_y - 300 - 200 - ([llength $buses] - 1) * $pitch_bus}]
set below [expr {$natural - [lindex $heights end]}]
set slack [expr {$top_start - $below}]
if {$slack < 0} {error "rows need [expr {-$slack / 200.0}] um more than the capacitors"}
set spare [expr {$slack / $top_row}]
if {$top_start + [lindex $heights end] + $upper > $cell_height} {error "top row too high"}

# placement

set y 0
set channels [dict create]
set wells {}
set index 0
foreach row $rows {
    lassign $row start order entries
    lassign [row_nets $row] buses up
    lassign [row_extent $row] low high
    if {$index == $top_row} {set y $top_start} else {incr y $spare}
    set bus_y [expr {$y + 100 + [llength $buses] * $pitch_bus}]
    set channel [dict create]
    foreach net $buses {
        set bus_y [expr {$bus_y - $pitch_bus}]
        dict set channel $net $bus_y
    }
    set centre [expr {$y + 200 + [llength $buses] * $pitch_bus + 100 - $low}]
    set x [um $start]
    foreach entry $entries {
        set x [place $index $x $centre $entry]
    }
    if {$x > $cell_width} {error "row $index ends at [expr {$x / 200.0}] um"}
    dict set channels $index $channel
    set y [expr {$centre + $high}]
    if {$index == $top_row} {
        set upper_channel [dict create]
        set uy [expr {$cell_height - 100 - ([llength $up_nets] + 1) * $pitch_bus}]
        foreach net $up_nets {
            set uy [expr {$uy + $pitch_bus}]
            dict set upper_channel $net $uy
        }
    }
    incr index
}

# one well over each run of pmos with one body net in a row
set runs {}
foreach w $wells {
    lassign $w row net x1 y1 x2 y2
    if {[llength $runs] > 0} {
        lassign [lindex $runs end] prow pnet px1 py1 px2 py2
        if {$prow == $row && $pnet eq $net} {
            lset runs end [list $row $net $px1 [expr {min($py1, $y1)}] $x2 [expr {max($py2, $y2)}]]
            continue
        }
    }
    lappend runs $w
}
foreach r $runs {
    lassign $r row net x1 y1 x2 y2
    paint_rect nwell $x1 $y1 $x2 $y2
}

# capacitor plates

# metal4 from a top plate to a via stack off the bottom plate, down to metal2 at (x, y)
proc plate_drop {plate x y} {
    lassign $plate px1 py1 px2 py2
    set inner [expr {$x < $px1 ? $px1 + 100 : $px2 - 100}]
    paint_rect metal4 [expr {min($x, $inner) - 40}] [expr {$y - 60}] [expr {max($x, $inner) + 40}] [expr {$y + 60}]
    paint_rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    via via3 $x $y 32
}

set extra [dict create]
proc reach {row net x} {
    global extra
    dict lappend extra [list $row $net] $x
}

# bus of a net in any channel within a y range
proc bus_within {net low high} {
    global channels
    set found {}
    dict for {row channel} $channels {
        if {[dict exists $channel $net]} {
            set by [dict get $channel $net]
            if {$by > $low && $by < $high} {lappend found [list $row $by]}
        }
    }
    return $found
}

set trunk_points [dict create]
proc trunk_point {net y} {
    global trunk_points
    dict lappend trunk_points $net $y
}

# bottom plates on VSS: their metal4 straps on the right joined into one bar, which drops
# in the strip under the boost capacitor to a metal2 strap to the right VSS rail
set vss_x1 [expr {$zone_right - 96}]
set strip_y [um 0.45]
set vss_mims [lsearch -all -inline -index 2 $mims VSS]
set vss_top [lindex [lindex $vss_mims end 3] 3]
paint_rect metal4 $vss_x1 [expr {$strip_y - 60}] $zone_right [expr {$vss_top - 28}]
set vss_x [expr {$zone_right - 48}]
paint_rect metal3 [expr {$vss_x - 40}] [expr {$strip_y - 40}] [expr {$vss_x + 62}] [expr {$strip_y + 62}]
via via3 $vss_x $strip_y 32
via via2 $vss_x $strip_y 28
set rail_vss [lindex [dict get $rail_x VSS] 1]
paint_rect metal2 [expr {$vss_x - 38}] [expr {$strip_y - 38}] [expr {$rail_vss + 38}] [expr {$strip_y + 38}]
stack_m4 $rail_vss $strip_y

# load top plates joined across the gaps, and taken to OUT's bus beside the lowest unit that
# has one
set loads [lsearch -all -inline -index 0 -glob $mims load*]
for {set i 1} {$i < [llength $loads]} {incr i} {
    lassign [lindex $loads [expr {$i - 1}] 4] ax1 ay1 ax2 ay2
    lassign [lindex $loads $i 4] bx1 by1 bx2 by2
    paint_rect metal4 [expr {($ax1 + $ax2) / 2 - 200}] [expr {$ay2 - 100}] [expr {($ax1 + $ax2) / 2 + 200}] [expr {$by1 + 100}]
}
set out_x [um 16.5]
set done 0
foreach m $loads {
    lassign $m name net bottom_net r plate
    lassign $plate px1 py1 px2 py2
    foreach hit [bus_within OUT [expr {$py1 + 200}] [expr {$py2 - 200}]] {
        lassign $hit row by
        plate_drop $plate $out_x $by
        stack_m3 $out_x $by
        reach $row OUT $out_x
        set done 1
        break
    }
    if {$done} break
}
if {!$done} {error "no OUT bus beside the load"}

foreach m $mims {
    lassign $m name net bottom_net r plate
    lassign $r x1 y1 x2 y2
    lassign $plate px1 py1 px2 py2
    set cy [expr {($py1 + $py2) / 2}]
    switch $name {
        boostcap {
            # down the top plate's left side into the strip, then left to its trunk
            set drop_x [expr {$px1 + 200}]
            paint_rect metal4 [expr {$drop_x - 60}] [expr {$strip_y - 60}] [expr {$drop_x + 60}] [expr {$py1 + 200}]
            via via3 $drop_x $strip_y 32
            set tx [dict get $trunk_x boostcap]
            paint_rect metal3 [expr {$tx - 40}] [expr {$strip_y - 40}] [expr {$drop_x + 40}] [expr {$strip_y + 40}]
            trunk_point boostcap $strip_y
        }
        cint {
            # IN: the port at the top edge, and a stub to its trunk in the strip left of the load
            paint_rect metal4 [expr {$px1 + 400}] [expr {$py2 - 200}] [expr {$px1 + 800}] $cell_height
            port_label IN metal4 [expr {$px1 + 400}] [expr {$cell_height - 200}] [expr {$px1 + 800}] $cell_height
            plate_drop $plate [dict get $trunk_x IN] $cy
            trunk_point IN $cy
            # FB: the bottom plate's metal4 strap to the top edge, and a metal3 tab down to its bus
            set sx1 [expr {$x2 - 96}]
            paint_rect metal4 $sx1 [expr {$y2 - 300}] $x2 $cell_height
            port_label FB metal4 $sx1 [expr {$cell_height - 200}] $x2 $cell_height
            set fb_x [expr {$x1 + 200}]
            lassign [dict get $channels $top_row FB] fb_y
            paint_rect metal3 [expr {$fb_x - 40}] [expr {$fb_y - 40}] [expr {$fb_x + 40}] [expr {$y1 + 100}]
            stack_m3 $fb_x $fb_y
            reach $top_row FB $fb_x
        }
        boostfilter {
            # boost: down the top plate's left side into the gap under Cint, left to the
            # strip beside the load, and down in metal3 to the top row's boost bus
            set drop_x [expr {$px1 + 200}]
            set gap_y [expr {$y1 - [um 1.45]}]
            set bx [um 17.0]
            paint_rect metal4 [expr {$drop_x - 60}] [expr {$gap_y - 60}] [expr {$drop_x + 60}] [expr {$py1 + 200}]
            paint_rect metal4 [expr {$bx - 40}] [expr {$gap_y - 60}] [expr {$drop_x + 60}] [expr {$gap_y + 60}]
            via via3 $bx $gap_y 32
            lassign [dict get $channels $top_row boost] boost_y
            if {$boost_y > $gap_y} {error "top row's boost bus above the gap under Cint"}
            paint_rect metal3 [expr {$bx - 40}] [expr {$boost_y - 40}] [expr {$bx + 40}] [expr {$gap_y + 40}]
            stack_m3 $bx $boost_y
            reach $top_row boost $bx
        }
    }
}

# buses

set spans [dict create]
foreach t $terminals {
    lassign $t row net x ty side
    if {$side eq "up"} {
        set by [dict get $upper_channel $net]
        paint_rect metal2 [expr {$x - 38}] [expr {$ty - 38}] [expr {$x + 38}] [expr {$by + 38}]
        m1_pad $x $ty
        via via1 $x $ty 26
        m1_pad $x $by
        via via1 $x $by 26
        dict lappend spans [list up $net] $x
        continue
    }
    set by [dict get $channels $row $net]
    paint_rect metal1 [expr {$x - 23}] [expr {$by - 32}] [expr {$x + 23}] $ty
    m1_pad $x $by
    via via1 $x $by 26
    dict lappend spans [list $row $net] $x
}
dict for {key list} $extra {
    foreach x $list {dict lappend spans $key $x}
}

# a VREF_F bus with no terminal of its own shields IN over IN's length
dict for {row channel} $channels {
    if {[dict exists $channel VREF_F] && ![dict exists $spans [list $row VREF_F]] && [dict exists $spans [list $row IN]]} {
        dict set spans [list $row VREF_F] [dict get $spans [list $row IN]]
    }
}

# every net in more than one channel needs a trunk
set seen [dict create]
dict for {key list} $spans {
    lassign $key row net
    if {$row ne "up"} {dict lappend seen $net $row}
}
dict for {net list} $seen {
    if {[llength $list] > 1 && ![port_net $net] && ![dict exists $trunk_x $net]} {error "$net in rows $list has no trunk"}
}

dict for {key list} $spans {
    lassign $key row net
    if {$row eq "up"} {
        set by [dict get $upper_channel $net]
        if {[port_net $net]} {
            foreach rx [dict get $rail_x $net] {lappend list $rx}
        } else {
            lappend list [dict get $trunk_x $net]
        }
        set a [tcl::mathfunc::min {*}$list]
        set b [tcl::mathfunc::max {*}$list]
        paint_rect metal1 [expr {$a - 32}] [expr {$by - 32}] [expr {$b + 32}] [expr {$by + 32}]
        if {[port_net $net]} {
            foreach rx [dict get $rail_x $net] {
                m1_pad $rx $by
                via via1 $rx $by 26
                stack_m4 $rx $by
            }
        } else {
            set tx [dict get $trunk_x $net]
            m1_pad $tx $by
            via via1 $tx $by 26
            stack_m3 $tx $by
            trunk_point $net $by
        }
        continue
    }
    set by [dict get $channels $row $net]
    if {[port_net $net]} {
        foreach rx [dict get $rail_x $net] {lappend list $rx}
    } elseif {[dict exists $trunk_x $net]} {
        lappend list [dict get $trunk_x $net]
    }
    set a [tcl::mathfunc::min {*}$list]
    set b [tcl::mathfunc::max {*}$list]
    if {$b - $a < 200} {set b [expr {$a + 200}]}
    paint_rect metal2 [expr {$a - 32}] [expr {$by - 32}] [expr {$b + 32}] [expr {$by + 32}]
    if {[port_net $net]} {
        foreach rx [dict get $rail_x $net] {stack_m4 $rx $by}
    } elseif {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        stack_m3 $tx $by
        trunk_point $net $by
    }
}

# VSS buses run the full width in every channel: shield, and the capacitors' bottom plates
dict for {row channel} $channels {
    set by [dict get $channel VSS]
    paint_rect metal2 [expr {[lindex [dict get $rail_x VSS] 0] - 32}] [expr {$by - 32}] [expr {[lindex [dict get $rail_x VSS] 1] + 32}] [expr {$by + 32}]
    if {![dict exists $spans [list $row VSS]]} {
        foreach rx [dict get $rail_x VSS] {stack_m4 $rx $by}
    }
}

dict for {net list} $trunk_points {
    if {[llength $list] < 2} {error "trunk $net has one point"}
    set tx [dict get $trunk_x $net]
    paint_rect metal3 [expr {$tx - 40}] [expr {[tcl::mathfunc::min {*}$list] - 40}] [expr {$tx + 40}] [expr {[tcl::mathfunc::max {*}$list] + 40}]
}

# rails
foreach {net x1 x2} $rails {
    paint_rect metal4 [um $x1] 0 [um $x2] $cell_height
    port_label $net metal4 [um $x1] 0 [um $x2] $cell_height
}

finish_cell
quit -noprompt
