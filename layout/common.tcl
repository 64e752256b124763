# procedures shared by the drawing scripts: a fresh work folder for one cell, the kit's
# device generators with the places of their contacts read back, and painting
#
# coordinates are magic internal units of 5 nm. a drawing script sets `top` to its cell's
# name, sources this file and calls start_cell; the GDS goes to build/layout/CELL.gds

set generator(pmos) sky130::sky130_fd_pr__pfet_01v8
set generator(pmos_lvt) sky130::sky130_fd_pr__pfet_01v8_lvt
set generator(nmos) sky130::sky130_fd_pr__nfet_01v8
set generator(nmos_lvt) sky130::sky130_fd_pr__nfet_01v8_lvt
set generator(res) sky130::sky130_fd_pr__res_high_po_0p35
set generator(mim) sky130::sky130_fd_pr__cap_mim_m3_1

# each cell is drawn in a folder of its own, so generator cells of one never stand in for another's
proc start_cell {} {
    global env top build
    set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    file mkdir $build/$top
    cd $build/$top
    # cells left from an earlier run would be read back in place of new ones
    foreach file [glob -nocomplain *.mag] {file delete $file}
    load $top -silent
    box values 0 0 0 0
}

proc finish_cell {} {
    global top vias
    foreach v $vias {
        lassign $v layer x1 y1 x2 y2
        paint_rect $layer $x1 $y1 $x2 $y2
    }
    set vias {}
    load $top
    select top cell
    puts "$top bbox [box values]"
    save $top
    gds write ../$top.gds
}

proc read_rects {file} {
    set rects [dict create]
    set layer ""
    set channel [open $file]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $rects
}

# the generator is run once for each size and option set, and its cell is read back for
# contact places: bbox, every rectangle by layer (rects), and for a transistor its
# diffusion contact stripes from the left, its gate contacts and its guard ring; for a
# resistor its two end contacts, top first
proc device_cell {kind parameters {extra ""}} {
    global generator cells top
    set key "$kind $parameters $extra"
    if {[info exists cells($key)]} {return $cells($key)}
    if {$extra eq ""} {
        switch $kind {
            res {set extra {guard 1 viagt 100}}
            mim {set extra {}}
            default {set extra {guard 1 botc 0 viagt 100}}
        }
    }
    set name [magic::gencell_makecell $generator($kind) {*}$parameters {*}$extra]
    load $name
    save $name
    load $top
    set rects [read_rects $name.mag]
    set shape [dict create name $name rects $rects]
    set xs {}
    set ys {}
    dict for {layer list} $rects {
        if {$layer in {checkpaint}} continue
        foreach r $list {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    dict set shape bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {$kind ne "mim"} {
        set ring {}
        foreach layer {nsubdiffcont psubdiffcont} {
            if {[dict exists $rects $layer]} {set ring [dict get $rects $layer]}
        }
        if {$ring ne ""} {
            set high [lindex [lsort -integer -decreasing -index 3 $ring] 0]
            dict set shape ring_y [expr {([lindex $high 1] + [lindex $high 3]) / 2}]
            dict set shape ring_x [list [lindex $high 0] [lindex $high 2]]
            dict set shape ring_bottom [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 1}]]
        }
    }
    if {$kind eq "res"} {
        set ends [lsort -integer -decreasing -index 1 [dict get $rects xpolycontact]]
        dict set shape ends [lmap r $ends {list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] \
            [expr {([lindex $r 1] + [lindex $r 3]) / 2}]}]
    } elseif {$kind ne "mim"} {
        set layer [expr {[string match nmos* $kind] ? "ndiffc" : "pdiffc"}]
        dict set shape stripes [lsort -integer -index 0 [dict get $rects $layer]]
        set gates [dict get $rects polycont]
        dict set shape gate_y [expr {([lindex $gates 0 1] + [lindex $gates 0 3]) / 2}]
        dict set shape gate_x [tcl::mathfunc::min {*}[lmap r $gates {lindex $r 0}]]
    }
    set cells($key) $shape
    return $shape
}

# um to magic internal units
proc um {value} {return [expr {round($value * 200)}]}

# centre of a rail's track, from the script's track array of x spans in um
proc track_x {net} {
    global track
    lassign $track($net) a b
    return [um [expr {($a + $b) / 2.0}]]
}

# painting. vias are kept aside and painted last, so no later paint of a metal cuts them

set vias {}

proc paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y half} {
    global vias
    lappend vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# a port: a label on a metal rectangle in the top cell
proc port_label {net layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
