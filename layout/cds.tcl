# clamping cds, drawn from the kit's device generators
#
# coordinates are magic internal units of 5 nm; sizes below are written in um and
# converted by um. the capacitors fill the column between the rails from top to bottom,
# and each device row sits under a capacitor with its channel of metal2 buses in the gap
# below it. a capacitor's top plate drops through a metal3 island in that gap onto the
# bus of its net, so no metal3 runs under the mim. switch gates leave their rows upwards
# and run to their rails above the devices, away from X and H.

set top cds
source layout/common.tcl
start_cell

set pitch_riser 120
set pitch_bus 180
set pitch_track 180
set switching {CLAMP_N SAMPLE SAMPLE_N FORCE}

# rails. VPB sits next to VDD and clear of VCN, as in the ctia
set rails {
    VSS 0.0 1.2 VCLAMP 1.6 2.1 VBN 2.5 3.0 VCN 3.4 3.9 VPC 5.0 5.5 VPB 5.9 6.4
    VDD 6.8 7.3 COL 10.0 10.5
    CLAMP_N 41.9 42.4 SAMPLE 42.8 43.3 SAMPLE_N 43.7 44.2 FORCE 46.4 46.9 VSS 48.8 50.0
}
set rail_x [dict create]
foreach {net x1 x2} $rails {
    if {![dict exists $rail_x $net]} {dict set rail_x $net [um [expr {($x1 + $x2) / 2.0}]]}
}
set mim_left [um 11.0]

# the empty VOVR and CTIA_OUT tracks hold a VSS shield between VDD and COL. it stops short
# of the top edge, because the row follower's CTIA_OUT rail ends on that edge above it
set shield {7.7 9.5}
set shield_gap [um 0.4]

# painting

proc m3_box {shape} {
    set xs {}
    set ys {}
    foreach r [dict get $shape rects metal3] {
        lappend xs [lindex $r 0] [lindex $r 2]
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc plate_box {shape} {
    set xs {}
    set ys {}
    foreach r [dict get $shape rects mimcapcontact] {
        lappend xs [lindex $r 0] [lindex $r 2]
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# a capacitor with its bottom plate's lower left corner at x y; returns the bottom
# plate and the top plate in cell coordinates
proc place_cap {parameters x y} {
    set shape [device_cell mim $parameters]
    lassign [m3_box $shape] mx1 my1 mx2 my2
    set ox [expr {$x - $mx1}]
    set oy [expr {$y - $my1}]
    box values $ox $oy $ox $oy
    getcell [dict get $shape name] child 0 0

    # units sit closer than capm.11 allows between a MIM and unrelated metal3, so the
    # metal3 between their bottom plates is filled and the plates become one
    set spans [lsort -integer -index 0 [lmap r [dict get $shape rects metal3] {list [lindex $r 1] [lindex $r 3]}]]
    set reach [lindex $spans 0 1]
    foreach span $spans {
        lassign $span y1 y2
        if {$y1 > $reach} {paint_rect metal3 [expr {$ox + $mx1}] [expr {$oy + $reach}] [expr {$ox + $mx2}] [expr {$oy + $y1}]}
        if {$y2 > $reach} {set reach $y2}
    }
    lassign [plate_box $shape] px1 py1 px2 py2
    return [dict create \
        bottom [list $x $y [expr {$ox + $mx2}] [expr {$oy + $my2}]] \
        plate [list [expr {$ox + $px1}] [expr {$oy + $py1}] [expr {$ox + $px2}] [expr {$oy + $py2}]]]
}

# bus of one net up to its rail
proc rail_drop {net y} {
    global rail_x
    set x [dict get $rail_x $net]
    paint_rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    via via2 $x $y 28
    via via3 $x $y 32
}

# a top plate down or up to its island at height y
proc plate_tab {cap x y} {
    lassign [dict get $cap plate] px1 py1 px2 py2
    if {$y < $py1} {
        paint_rect metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$py1 + 60}]
    } else {
        paint_rect metal4 [expr {$x - 50}] [expr {$py2 - 60}] [expr {$x + 50}] [expr {$y + 50}]
    }
}

# metal3 island under a tab, down to a bus in metal1 when bus_y is given
proc island {x y {bus_y ""}} {
    paint_rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    via via3 $x $y 32
    if {$bus_y eq ""} return
    via via2 $x $y 28
    paint_rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    via via1 $x $y 26
    paint_rect metal1 [expr {$x - 32}] [expr {$bus_y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    via via1 $x $bus_y 26
}

# bottom plate strap into a rail, three vias high, at height y
proc plate_strap {net x1 x2 y} {
    global rails shield
    paint_rect metal3 $x1 [expr {$y - 150}] $x2 [expr {$y + 150}]
    foreach {name r1 r2} [concat $rails VSS $shield] {
        if {$name ne $net} continue
        set a [um $r1]
        set b [um $r2]
        if {$b < $x1 || $a > $x2} continue
        for {set vx [expr {$a + 60}]} {$vx + 60 <= $b} {incr vx 120} {
            foreach dy {-90 0 90} {via via3 $vx [expr {$y + $dy}] 32}
        }
    }
}

# device rows
#
# each device brings gate, body, drain and source down to the channel under its row in
# metal1 risers right of it; a switch gate instead rises in metal2 to a track above the
# row and runs right to its rail. the channel's metal2 buses lie under the islands, at
# drop_y, where the capacitors' top plates come down. returns the buses, the top of the
# row's tracks and the place of each island
#
# with apart set, the drain and source straps and risers are spread out and the body riser
# runs between them, which is for the sample switches, whose two sides are X and H

proc row {drop_y nets x devices drops {apart 0}} {
    global pitch_riser pitch_bus pitch_track switching rail_x labels
    set channel_top [expr {$drop_y - $pitch_bus}]
    set bus [dict create]
    set y $channel_top
    foreach net $nets {
        dict set bus $net $y
        incr y -$pitch_bus
    }
    set strap_drain [expr {$drop_y + 180}]
    set strap_source [expr {$strap_drain + ($apart ? 300 : 140)}]

    set low 0
    set high 0
    foreach entry $devices {
        set shape [device_cell [lindex $entry 0] [lindex $entry 1]]
        set below [expr {[dict get $shape ring_bottom] - 160}]
        if {$below < $low} {set low $below}
        set by2 [lindex [dict get $shape bbox] 3]
        if {$by2 > $high} {set high $by2}
    }
    set centre [expr {$strap_source - $low}]
    set row_top [expr {$centre + $high}]

    set reach [dict create]
    set gates {}
    foreach entry $devices {
        lassign $entry kind parameters terminals
        lassign $terminals drain_net source_net gate_net body_net
        set shape [device_cell $kind $parameters]
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        box values $ox $centre $ox $centre
        getcell [dict get $shape name] child 0 0
        set zone [expr {$ox + $bx2 + 100}]
        set gate_x $zone
        if {$apart} {
            set drain_x [expr {$zone + 2 * $pitch_riser}]
            set body_x [expr {$zone + 4 * $pitch_riser}]
            set source_x [expr {$zone + 6 * $pitch_riser}]
        } else {
            set body_x [expr {$zone + $pitch_riser}]
            set drain_x [expr {$zone + 2 * $pitch_riser}]
            set source_x [expr {$zone + 3 * $pitch_riser}]
        }

        set drains {}
        set sources {}
        set index 0
        foreach r [dict get $shape stripes] {
            set sx [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2}]
            set bottom [expr {$centre + [lindex $r 1]}]
            set strap [expr {$index % 2 == 0 ? $strap_drain : $strap_source}]
            paint_rect metal1 [expr {$sx - 23}] [expr {$strap - 32}] [expr {$sx + 23}] $bottom
            paint_rect metal1 [expr {$sx - 26}] [expr {$strap - 32}] [expr {$sx + 26}] [expr {$strap + 32}]
            via via1 $sx $strap 26
            if {$index % 2 == 0} {lappend drains $sx} else {lappend sources $sx}
            incr index
        }
        paint_rect metal2 [expr {[lindex $drains 0] - 38}] [expr {$strap_drain - 38}] [expr {$drain_x + 38}] [expr {$strap_drain + 38}]
        paint_rect metal2 [expr {[lindex $sources 0] - 38}] [expr {$strap_source - 38}] [expr {$source_x + 38}] [expr {$strap_source + 38}]

        set gy [expr {$centre + [dict get $shape gate_y]}]
        set ry [expr {$centre + [dict get $shape ring_y]}]
        paint_rect metal1 [expr {$ox + [dict get $shape gate_x] - 12}] [expr {$gy - 23}] $gate_x [expr {$gy + 23}]
        paint_rect metal1 [expr {$ox + [lindex [dict get $shape ring_x] 1]}] [expr {$ry - 23}] $body_x [expr {$ry + 23}]

        set risers [list $body_net $body_x $ry $drain_net $drain_x $strap_drain $source_net $source_x $strap_source]
        if {$gate_net in $switching} {
            lappend gates [list $gate_net $gate_x $gy]
        } else {
            lappend risers $gate_net $gate_x $gy
        }
        foreach {net rx ty} $risers {
            set by [dict get $bus $net]
            paint_rect metal1 [expr {$rx - 32}] [expr {$by - 32}] [expr {$rx + 32}] [expr {$ty + 32}]
            if {$ty == $strap_drain || $ty == $strap_source} {via via1 $rx $ty 26}
            via via1 $rx $by 26
            dict lappend reach $net $rx
            if {![dict exists $labels $net]} {dict set labels $net $rx}
        }
        set x [expr {$source_x + 32 + 100}]
    }

    # switch gates, the leftmost on the highest track so that no track crosses another's rise
    set track [expr {$row_top + 160 + $pitch_track * ([llength $gates] - 1)}]
    foreach g $gates {
        lassign $g net gx gy
        paint_rect metal1 [expr {$gx - 32}] [expr {$gy - 26}] [expr {$gx + 32}] [expr {$gy + 26}]
        via via1 $gx $gy 26
        set rx [dict get $rail_x $net]
        paint_rect metal2 [expr {$gx - 30}] [expr {$gy - 38}] [expr {$gx + 30}] [expr {$track + 38}]
        paint_rect metal2 [expr {$gx - 30}] [expr {$track - 38}] [expr {$rx + 50}] [expr {$track + 38}]
        rail_drop $net $track
        incr track -$pitch_track
    }
    set tracks_top [expr {$row_top + 160 + $pitch_track * [llength $gates]}]

    # islands clear of every riser, since the drop to the bus is metal1 too
    set risers_x {}
    dict for {net xs} $reach {lappend risers_x {*}$xs}
    set places [dict create]
    foreach {net wanted} $drops {
        set dx [um $wanted]
        while {[llength [lmap r $risers_x {expr {abs($r - $dx) < 110 ? 1 : [continue]}}]]} {incr dx 20}
        dict set places $net $dx
        dict set labels $net $dx
        island $dx $drop_y [dict get $bus $net]
    }

    dict for {net y} $bus {
        set xs [dict get $reach $net]
        if {[dict exists $places $net]} {lappend xs [dict get $places $net]}
        if {[dict exists $rail_x $net]} {
            lappend xs [dict get $rail_x $net]
            rail_drop $net $y
        }
        paint_rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 50}] [expr {$y - 38}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 50}] [expr {$y + 38}]
    }
    return [list $bus $tracks_top $places]
}

set labels [dict create]

# sizes
# every unit is 27.6 um wide, the widest whose generator cell fits between x 11.0 and 40.5.
# the units of an array are 0.84 um apart in capm (capm.2a) instead of the generator's 1.2 um
# between bottom plates
set spacing {cap_spacing 0.44}
set eight [list w 27.6 l 28.06 nx 1 ny 5 {*}$spacing]
set sample [list w 27.6 l 22.19 nx 1 ny 2 {*}$spacing]
set one {w 27.6 l 17.54}

# a bottom plate keeps 1.2 um from unrelated metal3, so the islands sit 1.5 um from either
# plate. the islands also stay off the generator's own metal4 at the middle and right edge
# of every capacitor
set clear [um 1.5]

# output sink stacks, on the bottom edge
set drop_y [um 4.2]
lassign [row $drop_y {OUT NS VBN VSS} [um 0.6] {
    {nmos {w 2 l 2 nf 8} {OUT NS VBN VSS}}
    {nmos {w 2 l 2 nf 8} {NS VSS VBN VSS}}
} {OUT 31.0}] bus_o2 top_o2 drops
set cout [place_cap $eight $mim_left [expr {$drop_y + $clear}]]
set out_x [dict get $drops OUT]
plate_tab $cout $out_x $drop_y
paint_rect metal4 [expr {$out_x - 50}] 0 [expr {$out_x + 50}] $drop_y
port_label OUT metal4 [expr {$out_x - 50}] 0 [expr {$out_x + 50}] 200

# p and n followers, under Ch
set drop_y [expr {[lindex [dict get $cout bottom] 3] + $clear}]
lassign [row $drop_y {H OUT PS VDD VSS VPB} [um 0.6] {
    {pmos_lvt {w 8 l 1 nf 2} {VSS PS H PS}}
    {pmos {w 4 l 2 nf 4} {PS VDD VPB VDD}}
    {nmos_lvt {w 8 l 0.5 nf 4} {VDD OUT PS VSS}}
    {nmos {w 0.42 l 0.5 nf 1} {PS VSS FORCE VSS}}
    {nmos {w 1 l 0.5 nf 1} {OUT VSS FORCE VSS}}
} {H 14.0 OUT 31.0}] bus_o1 top_o1 drops
plate_tab $cout [dict get $drops OUT] $drop_y
set ch [place_cap $one $mim_left [expr {$drop_y + $clear}]]
plate_tab $ch [dict get $drops H] $drop_y

# sample switches, under Csmp
# H is on the drain side, because the source strap lies under the edge of Csmp's COL plate
set drop_y [expr {[lindex [dict get $ch bottom] 3] + $clear}]
lassign [row $drop_y {X VSS H VDD} [um 0.6] {
    {pmos_lvt {w 2 l 0.35 nf 1} {H X SAMPLE_N VDD}}
    {nmos_lvt {w 1 l 0.5 nf 1} {H X SAMPLE VSS}}
} {X 13.0 H 19.0 VSS 16.3} 1] bus_s top_s drops
plate_tab $ch [dict get $drops H] $drop_y
set csmp [place_cap $sample $mim_left [expr {$drop_y + $clear}]]
plate_tab $csmp [dict get $drops X] $drop_y

# metal4 shield across the gap between the two plates, below X's island and above H's
set middle [dict get $drops VSS]
paint_rect metal4 $mim_left [expr {$drop_y - 220}] [expr {$middle + 60}] [expr {$drop_y - 110}]
paint_rect metal4 [expr {$middle - 60}] [expr {$drop_y - 220}] [expr {$middle + 60}] [expr {$drop_y + 170}]
paint_rect metal4 [expr {$middle - 60}] [expr {$drop_y + 110}] [um 39.5] [expr {$drop_y + 170}]

# column source, clamp switch and column lift, under Ccb
set drop_y [expr {[lindex [dict get $csmp bottom] 3] + $clear}]
lassign [row $drop_y {VCB X VSS VDD VPB COL} [um 0.6] {
    {pmos {w 4 l 2 nf 2} {COL VDD VPB VDD}}
    {pmos_lvt {w 4 l 0.35 nf 1} {X VCB CLAMP_N VCB}}
    {nmos {w 0.42 l 1 nf 1} {VDD COL FORCE VSS}}
} {X 19.0 VCB 15.0}] bus_c top_c drops
plate_tab $csmp [dict get $drops X] $drop_y
set ccb [place_cap $eight $mim_left [expr {$drop_y + $clear}]]
plate_tab $ccb [dict get $drops VCB] $drop_y

# clamp level buffer, under Cbp
set drop_y [expr {[lindex [dict get $ccb bottom] 3] + $clear}]
lassign [row $drop_y {BP VCB BNC VSS VDD VPB VCN VBN VCLAMP} [um 0.6] {
    {pmos_lvt {w 8 l 1 nf 1} {VSS BP VCLAMP BP}}
    {pmos {w 4 l 2 nf 1} {BP VDD VPB VDD}}
    {nmos_lvt {w 5 l 0.5 nf 2} {VDD VCB BP VSS}}
    {nmos {w 2 l 1 nf 4} {VCB BNC VCN VSS}}
    {nmos {w 2 l 2 nf 4} {BNC VSS VBN VSS}}
} {VCB 20.0 BP 14.0}] bus_b top_b drops
plate_tab $ccb [dict get $drops VCB] $drop_y
set cbp [place_cap $eight $mim_left [expr {$drop_y + $clear}]]
plate_tab $cbp [dict get $drops BP] $drop_y

# column capacitor on top, its plate into the COL rail along the top edge
# Ccol's bottom plate joins Cbp's, since both are VSS. the two sit 0.58 um apart, not 0.44,
# because the generator runs Cbp's metal4 0.22 um past its last unit and Ccol's contact
# column must keep 0.3 um from it (met4.2)
set y [lindex [dict get $cbp bottom] 3]
set ccol [place_cap $one $mim_left [expr {$y + [um 0.58]}]]
paint_rect metal3 $mim_left $y [lindex [dict get $ccol bottom] 2] [lindex [dict get $ccol bottom] 1]
set col_y [expr {[lindex [dict get $ccol bottom] 3] + $clear}]
set col_x [um 14.0]
plate_tab $ccol $col_x $col_y
island $col_x $col_y
set cx [dict get $rail_x COL]
paint_rect metal3 [expr {$cx - 50}] [expr {$col_y - 50}] $col_x [expr {$col_y + 50}]
via via3 $cx $col_y 32
set height [expr {$col_y + [um 0.8]}]

# bottom plates into the VSS rails
# Cout's plate also takes the right rail, which joins the two
foreach cap [list $cout $ch $ccb $cbp $ccol] {
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    plate_strap VSS 0 [expr {$bx1 + 200}] [expr {($by1 + $by2) / 2}]
}
lassign [dict get $cout bottom] bx1 by1 bx2 by2
plate_strap VSS [expr {$bx2 - 200}] [um 50.0] [expr {($by1 + $by2) / 2 + 600}]

# Csmp's bottom plate is COL, joined to the COL rail along its left edge
lassign [dict get $csmp bottom] bx1 by1 bx2 by2
paint_rect metal3 [expr {[dict get $rail_x COL] - 50}] [expr {$by1 + 200}] [expr {$bx1 + 200}] [expr {$by2 - 200}]
for {set vy [expr {$by1 + 400}]} {$vy < $by2 - 400} {incr vy 400} {
    via via3 [dict get $rail_x COL] $vy 32
}

# rails and ports
# nothing below Csmp takes COL, so its rail starts there and stays clear of H
foreach {net x1 x2} $rails {
    set bottom [expr {$net eq "COL" ? [lindex [dict get $csmp bottom] 1] : 0}]
    paint_rect metal4 [um $x1] $bottom [um $x2] $height
    port_label $net metal4 [um $x1] $bottom [um $x2] $height
}

lassign $shield x1 x2
paint_rect metal4 [um $x1] 0 [um $x2] [expr {$height - $shield_gap}]

# inner nets named for probes
foreach {net bus} [list X $bus_c H $bus_s VCB $bus_b BP $bus_b PS $bus_o1 NS $bus_o2 BNC $bus_b] {
    set y [dict get $bus $net]
    set x [dict get $labels $net]
    box values [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $net c metal2
}

puts "cds height [expr {$height / 200.0}] um"
finish_cell
quit -noprompt
