# extraction of the drawn injection dac for simulation, run after layout/injection_dac.tcl
#
# the cell is flattened so that Magic sees the coupling between the generators' devices
# and the wiring above them; parallel fingers with the same terminals merge into one
# device with M, which is what makes the extracted dac about as quick to simulate as its
# schematic. every coupling capacitance is kept (no threshold).

set build [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $build

load injection_dac -silent
select top cell
# ports in the order of the schematic's subcircuit line
set index 1
foreach port {VDD VSS IREF VBP VBPC PRECHARGE INJ0 INJ1 INJ2 INJ3 INJ4 OUT DUMP} {
    port $port index $index
    incr index
}
flatten injection_dac_flat
load injection_dac_flat
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o injection_dac_flat.spice

# the flattened copy's name back to the schematic's
set in [open injection_dac_flat.spice]
set text [string map {injection_dac_flat injection_dac} [read $in]]
close $in

# mult equal to M on every merged device, because the kit scales mismatch by the root of
# l*w*mult and ngspice gives the M copies one draw. ad, as, pd and ps are already one
# finger's, which ngspice multiplies by M
regsub -all {( M=(\d+))(?=\s)} $text {\1 mult=\2} text

set out [open injection_dac_pex.spice w]
puts -nonewline $out $text
close $out
quit -noprompt
