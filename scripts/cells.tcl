# ----------------------------------------------------------------------------
# cells.tcl  counter's kit cells extracted with junction areas
# ----------------------------------------------------------------------------
# Generator of build/synth/cells/CELL.spice; run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/cells.tcl
# The kit's cell netlists give no diffusion areas, so a stack node between
# two off transistors has no junction to hold it and floated to 3.4 V in the
# counter_current bench. Each cell that the counter uses is extracted from
# the kit's own layout instead, with its areas and parasitic capacitance.

set root   [file normalize [file join [file dirname [info script]] ..]]
set kit    [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
set work   [file join $root build synth mag]
set out    [file join $root build synth cells]
set design [file join $root build synth startup_counter.v]

proc fail {message} {
    puts stderr "cells: $message"
    exit 1
}

if {![file exists $design]} { fail "$design is missing" }
set fh [open $design]
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $fh]]]
close $fh
if {[llength $used] == 0} { fail "$design instantiates no kit cell" }

# Layouts are copied, so the extraction files are written here, not in the kit
file delete -force $work $out
file mkdir $work $out
foreach cell $used {
    set mag [file join $kit $cell.mag]
    if {![file exists $mag]} { fail "the kit has no layout $mag" }
    file copy $mag $work
}

cd $work
foreach cell $used {
    load $cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $out $cell.spice]
    if {![file exists [file join $out $cell.spice]]} { fail "no netlist written for $cell" }
}
puts "cells: [llength $used] cells extracted"
quit -noprompt
