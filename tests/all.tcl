#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl  runs every test file of the project
# ----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -directory $here *.test]] {
    set log [exec [info nameofexecutable] $file 2>@1]
    puts $log
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total p s f]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
