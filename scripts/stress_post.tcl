#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# stress_post.tcl  device stress figures of any testbench run
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here measure.tcl]
source [file join $here stress.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "stress_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: stress_post.tcl ?NAME PREFIX ...?"
    exit 1
}

if {[catch {stress::report $::env(SIGNOFF_DIR) $argv} message]} {
    puts stderr "stress_post: $message"
    exit 1
}
