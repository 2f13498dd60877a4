#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# regulation_post.tcl  figures of the regulation testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here measure.tcl]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "regulation_post: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set dir $::env(SIGNOFF_DIR)
if {![info exists ::env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set vdd $::env(SIGNOFF_VDD)

# ----------------------------------------------------------------------------
# Sequence of the deck, s
# ----------------------------------------------------------------------------

set period    20e-9
set band_low  3.99
set target    4.2
set i_load    50e-6
set t_arm     5.0e-6
set t_dis1    13.003e-6
set t_en2     14.013e-6
set t_dis2    16.603e-6
set settle    0.5e-6

if {[catch {
    set wave [measure::read_table [file join $dir regulation.txt] \
        {vout hold idd en clk tm_shift tm_sdo v1 load_on vddl}]
} message]} {
    fail $message
}
foreach name {time vout hold idd en clk tm_shift tm_sdo v1 load_on vddl} {
    set $name [dict get $wave $name]
}
# ngspice reports the source current flowing into its positive node
set supply {}
foreach value $idd { lappend supply [expr {-$value}] }

set half [expr {0.5 * $vdd}]

if {[catch {

    # ------------------------------------------------------------------------
    # Enables and start-up
    # ------------------------------------------------------------------------

    set enables [measure::crossings $time $en $half rise]
    if {[llength $enables] != 2} {
        error "expected two enables, found [llength $enables]"
    }
    set windows [list [list [lindex $enables 0] $t_arm] [list [lindex $enables 1] $t_dis2]]

    set starts {}
    set crossings {}
    foreach window $windows {
        lassign $window enable_at end_at
        set start [measure::startup_time $time $vout $enable_at $band_low $end_at]
        lappend starts $start
        lappend crossings [measure::first_crossing $time $vout $target rise $enable_at $end_at]
        figure t_start_us [expr {$start * 1e6}]
    }

    # ------------------------------------------------------------------------
    # Regulation at 50 uA and at 0 uA
    # ------------------------------------------------------------------------

    set step_at [measure::first_crossing $time $load_on 0.5 fall $t_arm $t_dis1]
    set loaded [measure::hold_span $time $hold $half \
        [expr {[lindex $starts 0] + [lindex $enables 0] + $settle}] $step_at]
    set unloaded [measure::hold_span $time $hold $half [expr {$step_at - 5e-9}] $t_dis1]

    foreach {label span} [list 50ua $loaded 0ua $unloaded] {
        lassign $span from to count
        set mean [measure::average $time $vout $from $to]
        set ripple [measure::peak_to_peak $time $vout $from $to]
        figure vout_mean $mean
        figure ripple_mv [expr {$ripple * 1e3}]
        figure vout_mean_$label $mean
        figure ripple_${label}_mv [expr {$ripple * 1e3}]
        figure hold_periods_$label $count %d
    }

    # ------------------------------------------------------------------------
    # Supply current and efficiency at 50 uA
    # ------------------------------------------------------------------------

    lassign $loaded from to
    set idd_mean [measure::average $time $supply $from $to]
    set power_out 0.0
    set output {}
    foreach v $vout on $load_on {
        lappend output [expr {$v * $i_load * $on * min(1.0, max($v, 0.0) / 0.2)}]
    }
    set power_out [measure::average $time $output $from $to]
    figure idd_ua [expr {$idd_mean * 1e6}]
    figure efficiency_pct [expr {100.0 * $power_out / ($vdd * $idd_mean)}]

    # ------------------------------------------------------------------------
    # Slope at the first crossing and V1 droop at 0 uA
    # ------------------------------------------------------------------------

    set first [lindex $crossings 0]
    set before [measure::value_at $time $vout [expr {$first - 5 * $period}]]
    set after  [measure::value_at $time $vout [expr {$first + 5 * $period}]]
    figure slope_mv_per_cycle [expr {($after - $before) / 10.0 * 1e3}]

    lassign $unloaded from to
    set v1_high [measure::value_at $time $v1 $from]
    set v1_low inf
    foreach t $time v $v1 {
        if {$t >= $from && $t <= $to} { set v1_low [expr {min($v1_low, $v)}] }
    }
    figure v1_droop_mv [expr {($v1_high - $v1_low) * 1e3}]

    # ------------------------------------------------------------------------
    # Tester codes
    # ------------------------------------------------------------------------
    # The first code is read with EN low, the second with EN high. TM_SDO
    # swings to VDDL and is read against it.

    set reads [list [list $t_dis1 [lindex $enables 1]] [list [lindex $crossings 1] $t_dis2]]
    foreach read $reads enable_at $enables crossing_at $crossings {
        lassign $read from to
        set code [measure::read_code $time $tm_sdo $clk $tm_shift $vdd $from $to $vddl]
        figure code $code %d
        figure code_error_cycles [measure::code_error $code $enable_at $crossing_at $period]
    }

} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

if {[catch {
    exec [info nameofexecutable] [file join $here stress_post.tcl] >@ stdout 2>@ stderr
}]} {
    fail "device stress failed"
}

# ----------------------------------------------------------------------------
# CPU time of the simulation
# ----------------------------------------------------------------------------
# The deck ends its run with "rusage time", which prints ngspice's own
# analysis time; a log without that line fails.

if {[catch {
    set fh [open [file join $dir run.log]]
    set log [read $fh]
    close $fh
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "run.log holds no analysis time"
    }
    figure cpu_min [expr {$seconds / 60.0}]
} message]} {
    fail $message
}
