#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rtl.tcl  compiles the start-up counter for d_cosim
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build rtl]
file mkdir $out

set source [file join $root rtl startup_counter.sv]
set vvp    [file join $out startup_counter.vvp]
file delete -force $vvp
if {[catch {exec iverilog -g2012 -Wall -o $vvp $source 2>@1} log]} {
    puts stderr "rtl: iverilog failed\n$log"
    exit 1
}
if {$log ne ""} { puts $log }
if {![file exists $vvp]} {
    puts stderr "rtl: iverilog wrote no $vvp"
    exit 1
}
puts "rtl: [file tail $vvp]"
