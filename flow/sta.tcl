set results $::env(WORK_HOME)/results/sky130hd/sequencer/base
set reports $::env(WORK_HOME)/sta
set corners $::env(CORNERS)

# final layout at the timing corners and at typical
define_corners {*}$corners tt
foreach corner $corners {
  read_liberty -corner $corner $::env([string toupper $corner]_LIB_FILES)
}
read_liberty -corner tt $::env(POWER_LIBERTY)
read_db $results/6_final.odb

# Read the project's SDC rather than the flow's rewritten copy, so the derates and exceptions
# timed are exactly the committed ones.
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]

# The extraction is read into each corner by name. A read_spef without -corner reaches the first
# corner alone, and the others were left with about 10% less wire capacitance on the clock net.
foreach corner [concat $corners tt] {
  read_spef -corner $corner $results/6_final.spef
}

# worst slack of each check at each corner
set timing [open $reports/timing.rpt w]
puts $timing [format "%-8s %-6s %10s  %s" corner check slack_ns endpoint]
foreach corner $corners {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      error "no constrained $check path at $corner"
    }
    puts $timing [format "%-8s %-6s %10s  %s" $corner $check \
      [sta::format_time [$path slack] 4] [get_full_name [$path pin]]]
  }
}
close $timing

# clock gates
# OpenSTA times each enable against the rising edge at the gate's clock pin, so these checks
# already take part in the worst slacks above. They are listed apart so that a gate left
# untimed stops the run.
set gates [get_cells -filter "ref_name =~ *dlclkp_*" *]
if { [llength $gates] == 0 } {
  error "no clock gate in the layout"
}
set gating [open $reports/gating.rpt w]
puts $gating [format "%-8s %-6s %10s  %s" corner check slack_ns endpoint]
foreach corner $corners {
  foreach gate $gates {
    set enable [get_pins -of_objects $gate -filter "direction == input && name != CLK"]
    foreach {check delay} {setup max hold min} {
      set path [lindex [find_timing_paths -to $enable -path_delay $delay -scenes $corner] 0]
      if { $path eq "" || ![$path is_check] } {
        error "clock gate [get_full_name $gate] has no $check check at $corner"
      }
      puts $gating [format "%-8s %-6s %10s  %s" $corner $check \
        [sta::format_time [$path slack] 4] [get_full_name [$path pin]]]
    }
  }
}
close $gating

# power at typical, clock at its SDC period
# The default activity (0.1 per clock on the inputs, propagated) is kept for comparison only. It
# misses the enables of both clock gates, so the figures come from the simulated activity below.
report_power -scene tt -digits 4 > $reports/power_default.rpt

# A read_vcd whose scope or names miss the netlist annotates nothing and leaves the activity of
# the previous file in place, so each file must annotate every pin on its own.
proc read_activity { vcd } {
  if { ![file readable $vcd] } {
    error "no simulated activity in $vcd"
  }
  sta::redirect_string_begin
  set failed [catch {
    read_vcd -scope activity_tb/dut $vcd
    report_activity_annotation
  } message]
  set text [sta::redirect_string_end]
  if { $failed } {
    error $message
  }
  if { ![regexp {Annotated (\d+) pin activities} $text -> annotated] } {
    error "read_vcd of $vcd gave no annotation count"
  }
  set pins 0
  foreach {line origin count} [regexp -all -inline -line {^(\S+)\s+(\d+)$} $text] {
    incr pins $count
  }
  if { $pins == 0 || $annotated != $pins } {
    error "$vcd annotates $annotated of $pins pins"
  }
  return [list $pins $annotated]
}

set activity [open $reports/activity.rpt w]
puts $activity [format "%-10s %6s %10s" mode pins annotated]
foreach mode {test detector} {
  lassign [read_activity $::env(WORK_HOME)/activity/$mode.vcd] pins annotated
  puts $activity [format "%-10s %6d %10d" $mode $pins $annotated]
  report_power -scene tt -digits 4 > $reports/power_$mode.rpt
}
close $activity

# design rules of the final layout, fill included
drt::check_drc -output_file $reports/drc.rpt

# area and cell count, taps and fill apart
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set logic 0
set logic_area 0.0
set taps 0
set fill 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  switch [$master getType] {
    CORE_WELLTAP { incr taps }
    CORE_SPACER { incr fill }
    default {
      incr logic
      set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
  }
}
lassign [ord::get_die_area] x0 y0 x1 y1
set area [open $reports/area.rpt w]
puts $area [format "%-10s %.3f x %.3f um" die [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
puts $area [format "%-10s %d" cells $logic]
puts $area [format "%-10s %.2f um2" cell_area $logic_area]
puts $area [format "%-10s %d" taps $taps]
puts $area [format "%-10s %d" fill $fill]
close $area
