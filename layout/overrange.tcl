# overrange comparator, one leaf of the 50 um signal strip
#
# coordinates are magic internal units of 5 nm. the pmos row sits on top with its terminals
# brought down in metal1 and metal2 to metal3 tracks in the channel under it, the nmos row at
# the bottom with its terminals brought up to a channel of its own, and nets of both rows
# cross between the channels on metal4 in the middle of the cell. the latch and its two
# output inverters are drawn mirror-symmetric about one axis in both rows.

set top overrange
source layout/common.tcl
start_cell

# floorplan tracks, metal4
set track(VSS) {0.0 1.2}
set track(VDD) {6.8 7.3}
set track(VOVR) {7.7 8.2}
set track(CTIA_OUT) {9.0 9.5}
set track(STROBE) {45.5 46.0}
set track(FORCE) {46.4 46.9}
set track(OVR) {47.3 47.8}
set track(VSS_RIGHT) {48.8 50.0}

# painting

# a stack that ends on a rail stands alone on metal3, so its pad there is larger
proc stack {x y low high} {
    set pad [list 1 34 2 38 3 [expr {$high == 4 ? 50 : 40}] 4 50]
    set cut {1 26 2 28 3 32}
    for {set level $low} {$level <= $high} {incr level} {
        set half [dict get $pad $level]
        paint_rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $high} {via via$level $x $y [dict get $cut $level]}
    }
}

proc hrun {layer x1 x2 y w} {
    paint_rect $layer [expr {min($x1, $x2) - $w}] [expr {$y - $w}] [expr {max($x1, $x2) + $w}] [expr {$y + $w}]
}

proc vrun {layer x y1 y2 w} {
    paint_rect $layer [expr {$x - $w}] [expr {min($y1, $y2) - $w}] [expr {$x + $w}] [expr {max($y1, $y2) + $w}]
}

# ring extents of a generated device: outer x half width, and the centre y of its top and
# bottom contact rows
proc ring {shape} {
    set rects [dict get $shape rects]
    set layer [expr {[dict exists $rects nsubdiff] ? "nsubdiff" : "psubdiff"}]
    set xs {}
    set ys {}
    foreach r [dict get $rects $layer] {
        lappend xs [lindex $r 2]
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    set high [tcl::mathfunc::max {*}$ys]
    set low [tcl::mathfunc::min {*}$ys]
    return [list [tcl::mathfunc::max {*}$xs] [expr {$high - 17}] [expr {$low + 17}] $high $low]
}

# devices
# each entry: name, kind, generator parameters, mirrored, drain, source, gate. an entry that is
# not mirrored has its drain on the left stripe and its gate contact on the right; a mirrored
# one is its image, so the two halves of the latch are drawn alike

set pair {w 4 l 1 nf 1}
set tail {w 2 l 0.5 nf 1}
set latch_p {w 1 l 0.15 nf 1}
set small_p {w 0.84 l 0.15 nf 1}
set small_n {w 0.42 l 0.15 nf 1}

set p_left {
    {DUMMYL pmos pair 0 VDD VDD VDD}
    {XINP pmos pair 0 dp tail CTIA_OUT}
    {XINN pmos pair 0 dn tail VOVR}
    {DUMMYR pmos pair 0 VDD VDD VDD}
    {XTAIL pmos tail 0 tail VDD strobe_n}
}
set p_latch {
    {XOPP pmos small_p 0 VDD ovrb ovrp}
    {XLPP pmos latch_p 0 ovrp dp ovrn}
    {XLPN pmos latch_p 1 ovrn dn ovrp}
    {XONP pmos small_p 1 VDD spare ovrn}
}
set p_right {
    {XSTN pmos small_p 0 strobe_n VDD STROBE}
    {XFP pmos small_p 0 FORCE VDD ovrb}
    {XOP pmos small_p 0 OVR VDD ovrb}
}
set n_latch {
    {XOPN nmos small_n 0 VSS ovrb ovrp}
    {XROP nmos small_n 0 ovrp VSS strobe_n}
    {XRDP nmos small_n 0 dp VSS strobe_n}
    {XLNP nmos small_n 0 ovrp VSS ovrn}
    {XLNN nmos small_n 1 ovrn VSS ovrp}
    {XRDN nmos small_n 1 dn VSS strobe_n}
    {XRON nmos small_n 1 ovrn VSS strobe_n}
    {XONN nmos small_n 1 VSS spare ovrn}
}
set n_right {
    {XSTP nmos small_n 0 strobe_n VSS STROBE}
    {XFN nmos small_n 0 FORCE VSS ovrb}
    {XON nmos small_n 0 OVR VSS ovrb}
}

proc shape_of {entry} {
    lassign $entry name kind size
    upvar #0 $size parameters
    if {$kind eq "nmos"} {
        return [device_cell nmos $parameters {guard 1 topc 0 botc 1 viagt 0 viagb 100}]
    }
    return [device_cell pmos $parameters]
}

# gap after a device and before the next: room for the gate contacts that face into it
proc gap {left right} {
    set count 0
    if {$left ne "" && ![lindex $left 3]} {incr count}
    if {$right ne "" && [lindex $right 3]} {incr count}
    return [lindex {60 90 200} $count]
}

proc row_width {entries} {
    set width 0
    set last ""
    foreach entry $entries {
        if {$last ne ""} {incr width [gap $last $entry]}
        incr width [expr {2 * [lindex [ring [shape_of $entry]] 0]}]
        set last $entry
    }
    return $width
}

# a device and its terminals. the ring's top (pmos) or bottom (nmos) contact row sits at
# ring_y; returns the x right of its ring
set terminals {}
set placed {}

proc place {entry x ring_y previous} {
    global terminals placed
    lassign $entry name kind size mirrored drain source gate
    set shape [shape_of $entry]
    lassign [ring $shape] half top_y bottom_y
    set cx [expr {$x + $half}]
    set cy [expr {$kind eq "pmos" ? $ring_y - $top_y : $ring_y - $bottom_y}]
    box values $cx $cy $cx $cy
    getcell [dict get $shape name] child 0 0
    lappend placed [list $name $kind $cx $cy $shape]

    set stripes [dict get $shape stripes]
    set nets [expr {$mirrored ? [list $source $drain] : [list $drain $source]}]
    foreach r $stripes net $nets {
        set sx [expr {$cx + ([lindex $r 0] + [lindex $r 2]) / 2}]
        set edge [expr {$kind eq "pmos" ? $cy + [lindex $r 1] : $cy + [lindex $r 3]}]
        lappend terminals [list $kind $net $sx $edge stripe]
    }

    # gate contact out to the gap on its side, then a metal2 riser
    set gy [expr {$cy + [dict get $shape gate_y]}]
    if {$mirrored} {
        set left_gap [gap $previous $entry]
        set gx [expr {$x - $left_gap + 45}]
        if {$left_gap == 200} {set gx [expr {$x - $left_gap + 155}]}
    } else {
        set gx [expr {$x + 2 * $half + 45}]
    }
    hrun metal1 $cx $gx $gy 23
    lappend terminals [list $kind $gate $gx $gy gate]
    return [expr {$x + 2 * $half}]
}

proc place_row {entries x ring_y} {
    set previous ""
    foreach entry $entries {
        if {$previous ne ""} {incr x [gap $previous $entry]}
        set x [place $entry $x $ring_y $previous]
        set previous $entry
    }
    return $x
}

# vertical plan, bottom up
set pitch 150
set n_order {VSS OVR FORCE spare ovrb STROBE strobe_n ovrn ovrp dn dp}
set p_order {dn dp tail ovrn ovrp OVR FORCE spare ovrb STROBE strobe_n VDD}

set small [shape_of [lindex $n_latch 0]]
lassign [ring $small] n_half n_top n_bottom n_high n_low
set n_ring_y [expr {[um 0.8] + ($n_bottom - $n_low)}]
set n_ring_top [expr {$n_ring_y - $n_bottom + $n_high}]
set y [expr {$n_ring_top + 150}]
foreach net $n_order {
    dict set track_y n $net $y
    incr y $pitch
}
incr y [expr {200 - $pitch}]
foreach net $p_order {
    dict set track_y p $net $y
    incr y $pitch
}
set big [shape_of [lindex $p_left 0]]
lassign [ring $big] p_half p_top p_bottom p_high p_low
set p_ring_y [expr {$y - $pitch + 200 + ($p_top - $p_low)}]
set y_vovr [expr {$p_ring_y + 17 + 200}]
set height [expr {$y_vovr + [um 0.8]}]

# horizontal plan: the latch axis of both rows at one x
set x_start [um 11.5]
set x [place_row $p_left $x_start $p_ring_y]
set latch_left [expr {$x + [gap [lindex $p_left end] [lindex $p_latch 0]]}]
set half_latch 0
foreach entry [lrange $p_latch 0 1] {incr half_latch [expr {2 * [lindex [ring [shape_of $entry]] 0]}]}
incr half_latch [gap [lindex $p_latch 0] [lindex $p_latch 1]]
set axis [expr {$latch_left + $half_latch + 100}]
set x [place_row $p_latch $latch_left $p_ring_y]
set p_end [place_row $p_right [expr {$x + [gap [lindex $p_latch end] [lindex $p_right 0]]}] $p_ring_y]

set n_half_latch [expr {([row_width $n_latch] - 200) / 2}]
set x [place_row $n_latch [expr {$axis - 100 - $n_half_latch}] $n_ring_y]
set n_end [place_row $n_right [expr {$x + [gap [lindex $n_latch end] [lindex $n_right 0]]}] $n_ring_y]

# one well over the pmos row
set p_low_y $p_ring_y
foreach device $placed {
    lassign $device name kind cx cy shape
    if {$kind ne "pmos"} continue
    set bottom [expr {$cy + [lindex [dict get $shape bbox] 1]}]
    if {$bottom < $p_low_y} {set p_low_y $bottom}
}
paint_rect nwell [expr {$x_start - 100}] $p_low_y [expr {$p_end + 100}] [expr {$p_ring_y + 17 + 55}]

# body rows to the supply rails
hrun metal1 [track_x VDD] $p_end $p_ring_y 23
stack [track_x VDD] $p_ring_y 1 4
hrun metal1 [track_x VSS] [track_x VSS_RIGHT] $n_ring_y 23
stack [track_x VSS] $n_ring_y 1 4
stack [track_x VSS_RIGHT] $n_ring_y 1 4

# inputs straight from their rails at the top of the pair, so neither enters the channels
set extent [dict create]
foreach t $terminals {
    lassign $t kind net tx ty what
    if {$net eq "CTIA_OUT"} {
        stack $tx $ty 1 3
        hrun metal3 [track_x CTIA_OUT] $tx $ty 40
        via via3 [track_x CTIA_OUT] $ty 32
        continue
    }
    if {$net eq "VOVR"} {
        stack $tx $ty 1 3
        vrun metal3 $tx $ty $y_vovr 40
        hrun metal3 [track_x VOVR] $tx $y_vovr 40
        via via3 [track_x VOVR] $y_vovr 32
        continue
    }
    set channel [expr {$kind eq "pmos" ? "p" : "n"}]
    set yt [dict get $track_y $channel $net]
    if {$what eq "stripe"} {
        vrun metal1 $tx $ty $yt 23
        stack $tx $yt 1 3
    } else {
        stack $tx $ty 1 2
        vrun metal2 $tx $ty $yt 20
        stack $tx $yt 2 3
    }
    dict lappend extent "$channel $net" $tx
}

# crossings between the channels on metal4, the pairs placed alike about the axis
set crossings [dict create strobe_n 0 dp -180 dn 180 ovrp -360 ovrn 360 ovrb -540 spare 540]
dict for {net offset} $crossings {
    set cx [expr {$axis + $offset}]
    set low [dict get $track_y n $net]
    set high [dict get $track_y p $net]
    vrun metal4 $cx $low $high 30
    foreach yt [list $low $high] {
        paint_rect metal3 [expr {$cx - 40}] [expr {$yt - 40}] [expr {$cx + 40}] [expr {$yt + 40}]
        paint_rect metal4 [expr {$cx - 40}] [expr {$yt - 40}] [expr {$cx + 40}] [expr {$yt + 40}]
        via via3 $cx $yt 32
    }
    dict lappend extent "n $net" $cx
    dict lappend extent "p $net" $cx
}

# ports reach their rails
foreach {channel net} {p VDD n VSS n VSS_RIGHT p STROBE n STROBE p FORCE n FORCE p OVR n OVR} {
    set name [expr {$net eq "VSS_RIGHT" ? "VSS" : $net}]
    set xr [track_x $net]
    set yt [dict get $track_y $channel $name]
    paint_rect metal3 [expr {$xr - 40}] [expr {$yt - 40}] [expr {$xr + 40}] [expr {$yt + 40}]
    via via3 $xr $yt 32
    dict lappend extent "$channel $name" $xr
}

# tracks, the inner nets named on their pmos channel track
dict for {key xs} $extent {
    lassign $key channel net
    set yt [dict get $track_y $channel $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    hrun metal3 $x1 [tcl::mathfunc::max {*}$xs] $yt 40
    if {$channel eq "p" && [string is lower [string index $net 0]]} {
        box values $x1 [expr {$yt - 40}] [expr {$x1 + 80}] [expr {$yt + 40}]
        label $net c metal3
    }
}

# rails
foreach {net name} {VSS VSS VDD VDD VOVR VOVR CTIA_OUT CTIA_OUT STROBE STROBE FORCE FORCE OVR OVR VSS_RIGHT VSS} {
    lassign $track($net) a b
    paint_rect metal4 [um $a] 0 [um $b] $height
    port_label $name metal4 [um $a] 0 [um $b] $height
}

puts "overrange axis $axis height $height pmos end $p_end nmos end $n_end"
finish_cell
quit -noprompt
