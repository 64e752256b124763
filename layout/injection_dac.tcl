# injection dac and its bias mirror, drawn from the kit's device generators
#
# coordinates are magic internal units of 5 nm. every device terminal is brought to
# metal3 in a riser zone right of the device, each riser drops to a metal4 bus in the
# channel under its row, and nets that reach more than one channel share a metal3 trunk
# left of the rows.

set top injection_dac
source layout/common.tcl
start_cell

# unit array, top row first
# 0 to 4 steered cells, d unit diode, p precharge replica, x dummy unit. the 26 live units
# are placed point-symmetric about the centre. cells 0 and 1 take one mirrored pair of
# positions, and the fifth diode and fifth precharge unit another
set unit_map {
    x x x x x x x x x
    x 4 p 3 2 3 d 4 x
    x x 4 d 1 p 4 p x
    x p 4 d 0 d 4 x x
    x 4 d 3 2 3 p 4 x
    x x x x x x x x x
}

set pitch_riser 160
set pitch_bus 180
set pitch_trunk 160

# painting

# metal1 up to a metal3 riser
proc stack_m1 {x y} {
    paint_rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    via via1 $x $y 26
    via via2 $x $y 28
}

# metal2 strap end up to a metal3 riser
proc stack_m2 {x y} {
    via via2 $x $y 28
}

# terminals and channels

set terminals {}

proc terminal {row net x y} {
    global terminals
    lappend terminals [list $row $net $x $y]
}

proc drain_contact {x y} {
    paint_rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    via via1 $x $y 26
}

proc source_contact {x y} {
    paint_rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    via via1 $x $y 26
}

# one device at x with its origin on the row's centre line; returns the next free x
proc place {row x y strap kind parameters nets {drain_drawn 1}} {
    global pitch_riser
    set shape [device_cell $kind $parameters]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    box values $ox $y $ox $y
    getcell [dict get $shape name] child 0 0
    set zone [expr {$ox + $bx2 + 100 + 40}]
    lassign $strap source_y drain_y

    if {$kind eq "res"} {
        lassign $nets top_net bottom_net body_net
        set index 0
        foreach end [dict get $shape ends] net [list $top_net $bottom_net] {
            set rx [expr {$zone + $index * $pitch_riser}]
            set ey [expr {$y + [lindex $end 1]}]
            paint_rect metal1 [expr {$ox + [lindex $end 0] - 25}] [expr {$ey - 26}] $rx [expr {$ey + 26}]
            stack_m1 $rx $ey
            terminal $row $net $rx $ey
            incr index
        }
        set body_x [expr {$zone + 2 * $pitch_riser}]
        set last $body_x
    } else {
        lassign $nets drain_net source_net gate_net body_net
        set drains {}
        set sources {}
        set index 0
        foreach r [dict get $shape stripes] {
            set sx [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2}]
            set top [expr {$y + [lindex $r 1]}]
            if {$index % 2 == 0} {
                paint_rect metal1 [expr {$sx - 23}] [expr {$drain_y - 32}] [expr {$sx + 23}] $top
                if {$drain_drawn} {drain_contact $sx $drain_y}
                lappend drains $sx
            } else {
                paint_rect metal1 [expr {$sx - 23}] [expr {$source_y - 32}] [expr {$sx + 23}] $top
                source_contact $sx $source_y
                lappend sources $sx
            }
            incr index
        }
        # gate, body, drain, source from the left, so the body riser shields the gate riser
        # from the drain and source risers. an out switch gets a vss riser between body and
        # drain, because OUT is the ctia's input and its riser beside VDD couples in the supply
        set shielded [expr {$drain_net eq "OUT"}]
        set gate_x $zone
        set body_x [expr {$zone + $pitch_riser}]
        set drain_x [expr {$zone + (2 + $shielded) * $pitch_riser}]
        set source_x [expr {$drain_x + $pitch_riser}]
        set last $source_x
        paint_rect metal2 [expr {[lindex $drains 0] - 38}] [expr {$drain_y - 38}] [expr {$drain_x + 38}] [expr {$drain_y + 38}]
        paint_rect metal2 [expr {[lindex $sources 0] - 38}] [expr {$source_y - 38}] [expr {$source_x + 38}] [expr {$source_y + 38}]
        stack_m2 $drain_x $drain_y
        stack_m2 $source_x $source_y
        terminal $row $drain_net $drain_x $drain_y
        terminal $row $source_net $source_x $source_y

        set gy [expr {$y + [dict get $shape gate_y]}]
        paint_rect metal1 [expr {$ox + [dict get $shape gate_x] - 12}] [expr {$gy - 23}] $gate_x [expr {$gy + 23}]
        stack_m1 $gate_x $gy
        terminal $row $gate_net $gate_x $gy
    }

    set ry [expr {$y + [dict get $shape ring_y]}]
    paint_rect metal1 [expr {$ox + [lindex [dict get $shape ring_x] 1]}] [expr {$ry - 23}] $body_x [expr {$ry + 23}]
    stack_m1 $body_x $ry
    terminal $row $body_net $body_x $ry
    if {$kind ne "res" && $shielded} {
        terminal $row VSS [expr {$body_x + $pitch_riser}] $ry
    }
    return [expr {$last + 40 + 200}]
}

# rows, bottom first
# each entry: kind, generator parameters, nets (drain source gate body, or top bottom body),
# and a 0 after them for a device whose drain contacts are left out

proc pair {kind parameters nets count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {lappend list [list $kind $parameters $nets]}
    return $list
}

set rows {}

# nmos turnaround, common centroid in and out halves
set turn {w 5 l 20 nf 1}
set cascode {w 5 l 2 nf 1}
lappend rows [list \
    [list nmos $turn {VSS VSS VSS VSS}] \
    [list nmos $turn {VBN VSS VBN VSS}] \
    [list nmos $turn {turnmid VSS VBN VSS}] \
    [list nmos $turn {turnmid VSS VBN VSS}] \
    [list nmos $turn {VBN VSS VBN VSS}] \
    [list nmos $turn {VSS VSS VSS VSS}]]
lappend rows [list \
    [list nmos $cascode {VSS VSS VSS VSS}] \
    [list nmos $cascode {VNC VBN VNC VSS}] \
    [list nmos $cascode {VBU turnmid VNC VSS}] \
    [list nmos $cascode {VBU turnmid VNC VSS}] \
    [list nmos $cascode {VNC VBN VNC VSS}] \
    [list nmos $cascode {VSS VSS VSS VSS}]]

# precharge sink and switches, resistors
set row [list \
    [list nmos {w 10 l 2 nf 2} {prechtail VSS VBN VSS}] \
    [list nmos {w 1 l 0.5 nf 1} {prech prechtail PRECHARGE VSS}] \
    [list nmos {w 1 l 0.5 nf 1} {prech VBU PRECHARGE VSS}]]
# the 80 um shift resistor is drawn as four series pieces of 20 um
lappend row [list res {w 0.35 l 20} {VBP shift1 VSS}]
lappend row [list res {w 0.35 l 20} {shift1 shift2 VSS}]
lappend row [list res {w 0.35 l 20} {shift2 shift3 VSS}]
lappend row [list res {w 0.35 l 20} {shift3 VBPC VSS}]
lappend row [list res {w 0.35 l 1} {VBPC IREF VSS}]
lappend rows $row

# drivers and steering pair of each cell side by side, the pmos in their generators' own
# wells, so the driver nets stay within one cell's width. the steering pair sits between
# the two inverters with the dump switch next to the second, because load on divert delays
# the dump switch behind the out switch (a fixed charge per steered cell in the channel's
# staircase) and load on a steered node takes charge from every injection
set row {}
for {set i 0} {$i < 5} {incr i} {
    lappend row [list nmos {w 0.42 l 0.15 nf 1} [list inject$i VSS INJ$i VSS]]
    lappend row [list pmos {w 0.42 l 0.15 nf 1} [list inject$i VDD INJ$i VDD]]
    lappend row [list nmos {w 0.42 l 0.15 nf 1} [list divert$i VSS inject$i VSS]]
    lappend row [list pmos {w 0.42 l 0.15 nf 1} [list divert$i VDD inject$i VDD]]
    lappend row [list pmos_lvt {w 1 l 0.35 nf 1} [list OUT steer$i inject$i VDD]]
    lappend row [list pmos_lvt {w 1 l 0.35 nf 1} [list DUMP steer$i divert$i VDD]]
}
lappend rows $row
set well_rows [llength $rows]

# unit array
set unit_main {w 4 l 8 nf 1}
set unit_cascode {w 8 l 0.5 nf 1}
set rows_map [lreverse [lmap line [split [string trim $unit_map] "\n"] {string trim $line}]]
foreach line $rows_map {
    set row {}
    foreach symbol $line {
        switch $symbol {
            x {set main {VDD VDD VDD VDD}; set upper {VDD VDD VDD VDD}}
            d {set main {diodemid VDD VBU VDD}; set upper {VBU diodemid VBU VDD}}
            p {set main {prechmid VDD prech VDD}; set upper {prech prechmid prech VDD}}
            default {
                set main [list unit${symbol}mid VDD VBU VDD]
                set upper [list steer$symbol unit${symbol}mid VBU VDD]
            }
        }
        lappend row [list pmos $unit_main $main] [list pmos $unit_cascode $upper]
    }
    lappend rows $row
}

# reference cascodes with the divider cascode at the middle
set finger {w 8 l 2 nf 1}
lappend rows [list \
    [list pmos $finger {VDD VDD VDD VDD}] \
    [list pmos {w 8 l 2 nf 50} {VBP refmid VBPC VDD}] \
    [list pmos $finger {VNC divmid VBPC VDD}] \
    [list pmos {w 8 l 2 nf 50} {VBP refmid VBPC VDD}] \
    [list pmos $finger {VDD VDD VDD VDD}]]

# reference fingers in five rows of twenty, the divider finger at the centre, dummy rows and ends
set finger {w 8 l 10 nf 1}
set half {w 8 l 10 nf 10}
set dummy {VDD VDD VDD VDD}
set reference {refmid VDD VBP VDD}
lappend rows [list [list pmos $finger $dummy] [list pmos $half $dummy] [list pmos $finger $dummy] [list pmos $half $dummy] [list pmos $finger $dummy]]
foreach middle {dummy dummy divider dummy dummy} {
    set centre [expr {$middle eq "divider" ? {divmid VDD VBP VDD} : $dummy}]
    lappend rows [list [list pmos $finger $dummy] [list pmos $half $reference] [list pmos $finger $centre] [list pmos $half $reference] [list pmos $finger $dummy]]
}
lappend rows [list [list pmos $finger $dummy] [list pmos $half $dummy] [list pmos $finger $dummy] [list pmos $half $dummy] [list pmos $finger $dummy]]

# channel order from the top: switching nets next to their devices, then the supplies as
# a shield, then the analog nets. a channel without switching nets keeps its analog nets
# on top, so the risers of the steered nodes stay short
set shield 0

proc group {net} {
    global shield
    if {[regexp {^(INJ|inject|divert|PRECHARGE)} $net]} {return 2}
    if {$net in {VDD VSS}} {return [expr {$shield ? 1 : -1}]}
    return 0
}

# a steered node is charged from the unit current each time its cell moves between DUMP
# and OUT, so its buses and trunk keep an empty track on either side
proc spaced {net} {
    return [regexp {^steer} $net]
}

proc by_group {a b} {
    return [expr {[group $a] - [group $b]}]
}

# trunks: one per net that reaches more than one row, left of the rows

set row_nets {}
foreach row $rows {
    set nets {}
    foreach entry $row {foreach net [lindex $entry 2] {if {$net ni $nets} {lappend nets $net}}}
    lappend row_nets $nets
}
set count [dict create]
foreach nets $row_nets {foreach net $nets {dict incr count $net}}
set trunk_nets [lsort -command by_group [lsort [dict keys [dict filter $count script {net n} {expr {$n > 1}}]]]]
set trunk_x [dict create]
set x 200
foreach net $trunk_nets {
    if {[spaced $net]} {incr x $pitch_trunk}
    dict set trunk_x $net $x
    incr x $pitch_trunk
    if {[spaced $net]} {incr x $pitch_trunk}
}
set left [expr {$x + 400}]

# placement, row by row

set y 0
set buses {}
set pmos_box {}
set index 0
foreach row $rows nets $row_nets {
    # bus y for every net of this row, then the device line above the channel
    set channel [dict create]
    set bus_y [expr {$y + 200}]
    set shield [expr {[llength [lsearch -all -regexp $nets {^(INJ|inject|divert|PRECHARGE)}]] > 0}]
    foreach net [lsort -command by_group $nets] {
        if {[spaced $net]} {incr bus_y $pitch_bus}
        dict set channel $net $bus_y
        incr bus_y $pitch_bus
        if {[spaced $net]} {incr bus_y $pitch_bus}
    }
    set strap_drain [expr {$bus_y + 100}]
    set strap_source [expr {$strap_drain + 140}]

    set low 0
    set high 0
    foreach entry $row {
        set shape [device_cell [lindex $entry 0] [lindex $entry 1]]
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set below [expr {[dict get $shape ring_bottom] - 160}]
        if {$below < $low} {set low $below}
        if {$by2 > $high} {set high $by2}
    }
    set centre [expr {$strap_source - $low}]

    set x $left
    foreach entry $row {
        lassign $entry kind parameters nets_entry drain
        if {$drain eq ""} {set drain 1}
        set x [place $index $x $centre [list $strap_source $strap_drain] $kind $parameters $nets_entry $drain]
    }
    set right $x

    if {$index >= $well_rows} {
        if {$pmos_box eq ""} {
            set pmos_box [list $left [expr {$centre + $low}] $right [expr {$centre + $high}]]
        } else {
            lassign $pmos_box px1 py1 px2 py2
            set pmos_box [list $px1 $py1 [expr {max($px2, $right)}] [expr {$centre + $high}]]
        }
    }

    dict set buses $index $channel
    set y [expr {$centre + $high + 300}]
    incr index
}

# one well over every pmos row, so the generators' wells merge
lassign $pmos_box px1 py1 px2 py2
paint_rect nwell [expr {$px1 - 200}] [expr {$py1 - 60}] [expr {$px2 + 200}] [expr {$py2 + 60}]

# risers and buses

set extent [dict create]
foreach t $terminals {
    lassign $t row net x ty
    set by [dict get $buses $row $net]
    paint_rect metal3 [expr {$x - 40}] [expr {$by - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    via via3 $x $by 32
    set key [list $row $net]
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] a b
        dict set extent $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

set port_nets {VDD VSS IREF VBP VBPC PRECHARGE INJ0 INJ1 INJ2 INJ3 INJ4 OUT DUMP}
set labelled {}
set span [dict create]
dict for {key range} $extent {
    lassign $key row net
    lassign $range a b
    set by [dict get $buses $row $net]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set a $tx
        via via3 $tx $by 32
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $by)}] [expr {max($high, $by)}]]
        } else {
            dict set span $net [list $by $by]
        }
    }
    if {$b - $a < 400} {set b [expr {$a + 400}]}
    paint_rect metal4 [expr {$a - 50}] [expr {$by - 50}] [expr {$b + 50}] [expr {$by + 50}]
    if {$net in $port_nets && $net ni $labelled} {
        box values [expr {$a - 50}] [expr {$by - 50}] [expr {$b + 50}] [expr {$by + 50}]
        label $net c metal4
        port make
        lappend labelled $net
    }
}
dict for {net range} $span {
    lassign $range low high
    set tx [dict get $trunk_x $net]
    paint_rect metal3 [expr {$tx - 40}] [expr {$low - 40}] [expr {$tx + 40}] [expr {$high + 40}]
}

finish_cell
quit -noprompt
