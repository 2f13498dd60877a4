#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# reenable_post.tcl  figures of the re-enable testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]

# Window of the judged mean and the least span after each band entry, s
set window 200e-9
set span   3e-6

# ----------------------------------------------------------------------------
# Output after each enable from a partly discharged rail
# ----------------------------------------------------------------------------

if {[catch {
    set wave [measure::read_table [file join $dir reenable.txt] {vout hold en tap vref v1}]
    foreach name {time vout hold en tap vref v1} {
        set $name [dict get $wave $name]
    }

    foreach enable [regulation::reenables $time $vout $en $vdd $span] {
        foreach key {off at level entry end} {
            set $key [dict get $enable $key]
        }
        set label off[expr {round($off * 1e9)}]ns
        set hold_at [measure::first_crossing $time $hold [expr {0.5 * $vdd}] rise $at $end]
        set vout_hold [measure::value_at $time $vout $hold_at]
        set tap_error [expr {[measure::value_at $time $tap $hold_at] - 3.0 / 14.0 * $vout_hold}]
        set peak [lindex [measure::slice $time [list $vout] $at $end] 1]
        lassign [measure::max_window_mean $time $vout $window $entry $end] mean mean_at

        figure vout_enable_${label}_v $level
        figure vout_first_hold_${label}_v $vout_hold
        figure tap_error_first_hold_${label}_mv [expr {$tap_error * 1e3}]
        figure vout_peak_${label}_v [tcl::mathfunc::max {*}$peak]
        figure vout_mean_max_${label}_v $mean
        figure vout_mean_max_v $mean
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Device stress and CPU time
# ----------------------------------------------------------------------------

stress_and_cpu
