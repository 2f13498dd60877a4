#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# regulation_post.tcl  figures of the regulation testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]

# ----------------------------------------------------------------------------
# Deck and waveforms
# ----------------------------------------------------------------------------

if {[catch {
    set sequence [regulation::deck_params [file join $dir run.sp] $regulation::sequence]
    set wave [measure::read_table [file join $dir regulation.txt] \
        {vout hold idd en clk tm_shift tm_sdo v1 load_on vddl iload}]
} message]} {
    fail $message
}
foreach name {time vout hold idd en clk tm_shift tm_sdo v1 load_on vddl iload} {
    set $name [dict get $wave $name]
}

if {[catch {

    # ------------------------------------------------------------------------
    # Start-up and regulation at 50 uA and at 0 uA
    # ------------------------------------------------------------------------

    set period [regulation::clock_period $time $clk $vdd]
    set windows [regulation::windows $time $vout $hold $en $load_on $vdd $sequence]
    foreach start [dict get $windows starts] {
        figure t_start_us [expr {$start * 1e6}]
    }

    foreach {name value format} [regulation::window_figures $time $vout $windows] {
        figure $name $value $format
    }

    # ------------------------------------------------------------------------
    # Supply current and efficiency at 50 uA
    # ------------------------------------------------------------------------

    lassign [dict get $windows loaded] from to
    figure idd_ua [expr {[regulation::supply_current $time $idd $from $to] * 1e6}]
    figure iload_ua [expr {[regulation::load_current $time $iload $from $to] * 1e6}]
    figure efficiency_pct [regulation::efficiency $time $vout $iload $idd $vdd $from $to]

    # ------------------------------------------------------------------------
    # Slope at the first crossing and V1 droop at 0 uA
    # ------------------------------------------------------------------------

    set first [lindex [dict get $windows crossings] 0]
    set before [measure::value_at $time $vout [expr {$first - 5 * $period}]]
    set after  [measure::value_at $time $vout [expr {$first + 5 * $period}]]
    figure slope_mv_per_cycle [expr {($after - $before) / 10.0 * 1e3}]

    lassign [dict get $windows unloaded] from to
    set v1_high [measure::value_at $time $v1 $from]
    set v1_low inf
    foreach t $time v $v1 {
        if {$t >= $from && $t <= $to} { set v1_low [expr {min($v1_low, $v)}] }
    }
    figure v1_droop_mv [expr {($v1_high - $v1_low) * 1e3}]

    # ------------------------------------------------------------------------
    # Tester codes
    # ------------------------------------------------------------------------
    # The first code is read with EN low, the second with EN high.

    foreach read [regulation::codes $time $tm_sdo $clk $tm_shift $vdd \
            [dict get $windows enables] [dict get $windows crossings] $period] {
        lassign $read code error
        figure code $code %d
        figure code_error_cycles $error
    }

} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Device stress and CPU time
# ----------------------------------------------------------------------------

stress_and_cpu
