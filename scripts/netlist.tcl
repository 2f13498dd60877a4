#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist.tcl  xschem leaf cells to SPICE subcircuits
# ----------------------------------------------------------------------------
# Generator of build/netlist/CELL.spice; nothing it writes is committed.

set root   [file normalize [file join [file dirname [info script]] ..]]
set out    [file join $root build netlist]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir $out

# xschem batch runs need a writable HOME holding .xschem
if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file writable $::env(HOME)]} {
    set ::env(HOME) [file join $root build home]
}
file mkdir [file join $::env(HOME) .xschem]

set cells $argv
if {[llength $cells] == 0} {
    foreach sch [lsort [glob -directory [file join $root xschem] *.sch]] {
        lappend cells [file rootname [file tail $sch]]
    }
}

set failed 0
foreach cell $cells {
    set sch  [file join $root xschem $cell.sch]
    set file [file join $out $cell.spice]
    file delete -force $file
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $out -N $cell.spice $sch 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell\n$log"
        incr failed
        continue
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        puts stderr "netlist: $file holds no complete subcircuit $cell"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed ? 1 : 0}]
