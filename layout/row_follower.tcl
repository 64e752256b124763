# row follower and row switch, one leaf of the 50 um signal strip
#
# coordinates are magic internal units of 5 nm. the follower sits on top, under the IN track,
# and the row switch under it with its gate contact at the bottom, so ROW_N leaves to its rail
# below every other net and SRC runs straight down between the two devices.

set top row_follower
source layout/common.tcl
start_cell

# floorplan tracks, metal4
set track(VSS) {0.0 1.2}
set track(VDD) {6.8 7.3}
set track(IN) {9.0 9.5}
set track(COL) {10.0 10.5}
set track(ROW_N) {44.6 45.1}
set track(VSS_RIGHT) {48.8 50.0}

proc rail {net label y1 y2} {
    global track
    lassign $track($net) a b
    paint_rect metal4 [um $a] $y1 [um $b] $y2
    port_label $label metal4 [um $a] $y1 [um $b] $y2
}

# via stack from metal low to metal high at one point
proc stack {x y low high} {
    set pad {1 34 2 38 3 50 4 50}
    set cut {1 26 2 28 3 32}
    for {set level $low} {$level <= $high} {incr level} {
        set half [dict get $pad $level]
        paint_rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $high} {via via$level $x $y [dict get $cut $level]}
    }
}

# horizontal and vertical runs on one metal, half width w
proc hrun {layer x1 x2 y w} {
    paint_rect $layer [expr {min($x1, $x2) - $w}] [expr {$y - $w}] [expr {max($x1, $x2) + $w}] [expr {$y + $w}]
}

proc vrun {layer x y1 y2 w} {
    paint_rect $layer [expr {$x - $w}] [expr {min($y1, $y2) - $w}] [expr {$x + $w}] [expr {max($y1, $y2) + $w}]
}

# substrate tap under a metal1 pad
proc tap {x y length} {
    set half [expr {$length / 2}]
    paint_rect psubdiff [expr {$x - $half - 24}] [expr {$y - 41}] [expr {$x + $half + 24}] [expr {$y + 41}]
    paint_rect psubdiffcont [expr {$x - $half}] [expr {$y - 17}] [expr {$x + $half}] [expr {$y + 17}]
    paint_rect locali [expr {$x - $half - 16}] [expr {$y - 17}] [expr {$x + $half + 16}] [expr {$y + 17}]
    paint_rect viali [expr {$x - $half}] [expr {$y - 17}] [expr {$x + $half}] [expr {$y + 17}]
    paint_rect metal1 [expr {$x - $half - 12}] [expr {$y - 23}] [expr {$x + $half + 12}] [expr {$y + 23}]
}

proc place {shape x y} {
    box values $x $y $x $y
    getcell [dict get $shape name] child 0 0
}

# devices
set follower [device_cell pmos_lvt {w 8 l 1 nf 1}]
set switch [device_cell pmos_lvt {w 2 l 0.35 nf 1} {guard 1 topc 0 botc 1 viagt 0 viagb 100}]

set xf [um 14.0]
set xr [expr {$xf + 65}]
set yr [um 3.5]
set yf [expr {$yr + 384 + 500 + 984}]
set height [expr {$yf + 984 + [um 1.5]}]
place $follower $xf $yf
place $switch $xr $yr

# follower: drain stripe on the left to VSS, source stripe on the right tied to the ring
set y_vss [expr {$yf - 984 - 150}]
set y_col [expr {$yr + 384 + 150}]
set x_drain [expr {$xf - 129}]
set x_src [expr {$xf + 129}]
vrun metal1 $x_drain [expr {$yf - 836}] $y_vss 23
stack $x_drain $y_vss 1 2
paint_rect locali [expr {$xf + 146}] [expr {$yf - 824}] [expr {$xf + 226}] [expr {$yf + 752}]

# SRC straight down to the switch's source stripe
vrun metal1 $x_src [expr {$yr + 236}] [expr {$yf - 836}] 23
box values [expr {$x_src - 23}] [expr {$yr + 400}] [expr {$x_src + 23}] [expr {$yr + 500}]
label SRC c metal1

# IN from its track to the follower's gate
set y_gate [expr {$yf + 828}]
set x_in [expr {$xf - 296 - 150}]
hrun metal1 [expr {$xf - 96}] $x_in $y_gate 23
stack $x_in $y_gate 1 3
hrun metal3 [track_x IN] $x_in $y_gate 40
via via3 [track_x IN] $y_gate 32
rail IN IN [expr {$y_gate - 100}] $height

# switch drain up over the ring's top edge to COL
set x_col [expr {$xr - 64}]
vrun metal1 $x_col [expr {$yr + 236}] $y_col 23
stack $x_col $y_col 1 3
hrun metal3 [track_x COL] $x_col $y_col 40
via via3 [track_x COL] $y_col 32
rail COL COL 0 [expr {$y_col + 100}]

# ROW_N to the switch's gate, right and below everything else
set y_row [expr {$yr - 228}]
set x_row [expr {$xr + 231 + 150}]
hrun metal1 [expr {$xr + 31}] $x_row $y_row 23
stack $x_row $y_row 1 3
hrun metal3 [track_x ROW_N] $x_row $y_row 40
via via3 [track_x ROW_N] $y_row 32
rail ROW_N ROW_N 0 $height

# switch well and ring to VDD
set y_ring [expr {$yr - 331}]
set x_vdd [expr {$xr - 231 - 150}]
hrun metal1 [expr {$xr - 173}] $x_vdd $y_ring 23
stack $x_vdd $y_ring 1 3
hrun metal3 [track_x VDD] $x_vdd $y_ring 40
via via3 [track_x VDD] $y_ring 32
rail VDD VDD 0 $height

# VSS across the cell between the two wells, to both rails, with a substrate tap
hrun metal2 [track_x VSS] [track_x VSS_RIGHT] $y_vss 40
foreach net {VSS VSS_RIGHT} {
    stack [track_x $net] $y_vss 2 4
}
set x_tap [um 5.0]
tap $x_tap $y_vss 200
stack $x_tap $y_vss 1 2
rail VSS VSS 0 $height
rail VSS_RIGHT VSS 0 $height

finish_cell
quit -noprompt
