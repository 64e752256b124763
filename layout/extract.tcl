# extraction of one drawn cell for simulation, run after its drawing script, with CELL set
#
# the cell is flattened so that Magic sees the coupling between the generators' devices
# and the wiring above them; parallel fingers with the same terminals merge into one
# device with M, which keeps the extracted cell about as quick to simulate as its
# schematic. every coupling capacitance is kept (no threshold).

set top $env(CELL)

# ports in the order of the schematic's subcircuit line
set in [open circuit/$top.spice]
regexp -line "^\\.subckt $top (.*)\$" [read $in] -> ports
close $in

set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $build/$top

load $top -silent
select top cell
set index 1
foreach port $ports {
    port $port index $index
    incr index
}
flatten ${top}_flat
load ${top}_flat
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o ${top}_flat.spice

# the flattened copy's name back to the schematic's
set in [open ${top}_flat.spice]
set text [string map [list ${top}_flat $top] [read $in]]
close $in

# mult equal to M on every merged device, because the kit scales mismatch by the root of
# l*w*mult and ngspice gives the M copies one draw. ad, as, pd and ps are already one
# finger's, which ngspice multiplies by M
regsub -all {( M=(\d+))(?=\s)} $text {\1 mult=\2} text

set out [open ../${top}_pex.spice w]
puts -nonewline $out $text
close $out
quit -noprompt
