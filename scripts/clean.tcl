#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# clean.tcl  removes the build folder
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
file delete -force [file join $root build]
