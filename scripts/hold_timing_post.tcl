#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# hold_timing_post.tcl  figures of the hold timing testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]
source [file join $here counter.tcl]

set bits {code7 code6 code5 code4 code3 code2 code1 code0}

if {[catch {
    set params [regulation::deck_params [file join $dir run.sp] {windows}]
    set wave [measure::read_table [file join $dir hold_timing.txt] \
        [concat {clk en lclk hold vddl} $bits]]
} message]} {
    fail $message
}
set time [dict get $wave time]
set bit_waves {}
foreach name $bits { lappend bit_waves [dict get $wave $name] }

if {[catch {

    # ------------------------------------------------------------------------
    # Code before and after each stop
    # ------------------------------------------------------------------------

    set period [regulation::clock_period $time [dict get $wave clk] $vdd]
    set stops [counter::stops $time [dict get $wave en] [dict get $wave lclk] \
        [dict get $wave hold] [dict get $wave vddl] $bit_waves $vdd $period]
    set windows [expr {int([dict get $params windows])}]
    if {[llength $stops] != $windows} {
        error "[llength $stops] windows for the deck's $windows"
    }

    set leads {}
    set steps {}
    foreach stop $stops {
        lassign $stop lead before after
        lappend leads $lead
        lappend steps [expr {$after - $before}]
        figure lead_ns [expr {$lead * 1e9}] %.3f
        figure code_step [expr {$after - $before}] %d
    }

    # ------------------------------------------------------------------------
    # Summary
    # ------------------------------------------------------------------------
    # The HOLD times must reach from the LCLK edge to 6 ns ahead of it in
    # steps of at most 0.7 ns, the 0.5 ns slide plus the wander of the LCLK
    # edge with the logic rail (0.46 to 0.56 ns steps at ss_cold).

    lassign [counter::lead_span $leads 0.55e-9 6e-9 0.7e-9] lead_min lead_max
    figure lead_min_ns [expr {$lead_min * 1e9}] %.3f
    figure lead_max_ns [expr {$lead_max * 1e9}] %.3f
    set step_min [tcl::mathfunc::min {*}$steps]
    set step_max [tcl::mathfunc::max {*}$steps]
    figure code_step_min $step_min %d
    figure code_step_max $step_max %d
    figure code_step_spread [expr {$step_max - $step_min}] %d

} message]} {
    fail $message
}

stress_and_cpu
