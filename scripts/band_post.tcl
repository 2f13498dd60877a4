#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# band_post.tcl  figures of the output band testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]

# ----------------------------------------------------------------------------
# Start-up and regulation at 50 uA and at 0 uA
# ----------------------------------------------------------------------------

if {[catch {
    set sequence [regulation::deck_params [file join $dir run.sp] $regulation::band_sequence]
    set wave [measure::read_table [file join $dir band.txt] {vout hold en load_on}]
    foreach name {time vout hold en load_on} {
        set $name [dict get $wave $name]
    }

    set windows [regulation::band_windows $time $vout $hold $en $load_on $vdd $sequence]
    figure t_start_us [expr {[lindex [dict get $windows starts] 0] * 1e6}]
    foreach {name value format} [regulation::window_figures $time $vout $windows] {
        figure $name $value $format
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Device stress and CPU time
# ----------------------------------------------------------------------------

stress_and_cpu
