#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# startup_cells_post.tcl  figures of the start-up testbench with cells
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]
source [file join $here counter.tcl]

set bits {code7 code6 code5 code4 code3 code2 code1 code0}

if {[catch {
    set params [regulation::deck_params [file join $dir run.sp] {t_shift}]
    set wave [measure::read_table [file join $dir startup_cells.txt] \
        [concat {vout hold en clk tm_shift tm_sdo lclk vddl} $bits]]
} message]} {
    fail $message
}
foreach name {time vout hold en clk tm_shift tm_sdo lclk vddl} {
    set $name [dict get $wave $name]
}
set bit_waves {}
foreach name $bits { lappend bit_waves [dict get $wave $name] }

if {[catch {

    # ------------------------------------------------------------------------
    # Start-up and first HOLD
    # ------------------------------------------------------------------------

    set period [regulation::clock_period $time $clk $vdd]
    set enable [measure::first_crossing $time $en [expr {0.5 * $vdd}] rise]
    set crossing [measure::first_crossing $time $vout $regulation::target rise $enable]
    figure t_cross_us [expr {($crossing - $enable) * 1e6}]

    # HOLD and LCLK swing to the logic rail
    set hold_mid [counter::less_half_rail $hold $vddl]
    set lclk_mid [counter::less_half_rail $lclk $vddl]
    lassign [counter::hold_and_edge $time $hold_mid $lclk_mid $enable] arrival edge
    figure first_hold_lead_ns [expr {($edge - $arrival) * 1e9}] %.3f

    # ------------------------------------------------------------------------
    # Code kept in the flops
    # ------------------------------------------------------------------------

    set held [counter::code_at $time $bit_waves $vddl [dict get $params t_shift]]
    figure code_held $held %d
    figure held_error_cycles [measure::code_error $held $enable $crossing $period]

} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Tester code
# ----------------------------------------------------------------------------
# A bit that TM_SDO has not settled by its sample leaves the tester code
# and its row unmeasured, and the other figures still stand.

if {[catch {
    lassign [lindex [regulation::codes $time $tm_sdo $clk $tm_shift $vdd \
        [list $enable] [list $crossing] $period] 0] code error
} message]} {
    puts stderr "startup_cells_post: no tester code: $message"
} else {
    figure code $code %d
    figure code_error_cycles $error
}

stress_and_cpu
