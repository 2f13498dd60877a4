#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# startup_cells_post.tcl  figures of the start-up testbench with cells
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]
source [file join $here counter.tcl]

set bits {code7 code6 code5 code4 code3 code2 code1 code0}

if {[catch {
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
set half [expr {0.5 * $vdd}]

# TM_SDO's times past the tester's levels after the CLK rising edges that
# shift it, as {valid hold}: the latest time to reach the new bit's level
# and the earliest to leave the old one's, both from the edge. A read that
# turns no bit over gives {}, and a level not reached within 1.5 periods
# of its edge is an error.
proc sdo_timing {time tm_sdo clk tm_shift code from to} {
    set half [expr {0.5 * $::vdd}]
    set low [expr {0.2 * $::vdd}]
    set high [expr {0.8 * $::vdd}]
    set request [measure::first_crossing $time $tm_shift $half rise $from $to]
    set edges [lrange [measure::crossings $time $clk $half rise $request $to] 0 7]
    set shown [concat [split [format %08b $code] ""] [string index [format %08b $code] 0]]
    set valid {}
    set hold {}
    foreach edge $edges old [lrange $shown 0 7] new [lrange $shown 1 8] {
        if {$old == $new} continue
        set until [expr {min($to, $edge + 1.5 * $::period)}]
        if {$new} {
            set reach [measure::first_crossing $time $tm_sdo $high rise $edge $until]
            set leave [measure::first_crossing $time $tm_sdo $low rise $edge $until]
        } else {
            set reach [measure::first_crossing $time $tm_sdo $low fall $edge $until]
            set leave [measure::first_crossing $time $tm_sdo $high fall $edge $until]
        }
        lappend valid [expr {$reach - $edge}]
        lappend hold [expr {$leave - $edge}]
    }
    if {[llength $valid] == 0} { return {} }
    return [list [tcl::mathfunc::max {*}$valid] [tcl::mathfunc::min {*}$hold]]
}

if {[catch {

    # ------------------------------------------------------------------------
    # Enables, first crossings and first HOLDs
    # ------------------------------------------------------------------------

    set period [regulation::clock_period $time $clk $vdd]
    set enables [measure::crossings $time $en $half rise]
    set disables [measure::crossings $time $en $half fall]
    if {[llength $enables] != 2 || [llength $disables] != 2} {
        error "[llength $enables] enables and [llength $disables] disables, not two of each"
    }
    set hold_mid [counter::less_half_rail $hold $vddl]
    set lclk_mid [counter::less_half_rail $lclk $vddl]
    set crossings {}
    foreach enable $enables disable $disables {
        set crossing [measure::first_crossing $time $vout $regulation::target rise \
            $enable $disable]
        lappend crossings $crossing
        figure t_cross_us [expr {($crossing - $enable) * 1e6}]
        lassign [counter::hold_and_edge $time $hold_mid $lclk_mid $enable $disable] \
            arrival edge
        figure first_hold_lead_ns [expr {($edge - $arrival) * 1e9}] %.3f
    }

    # ------------------------------------------------------------------------
    # Reads
    # ------------------------------------------------------------------------
    # Each read is judged against the code kept in the flops when TM_SHIFT
    # rises. A bit counts as wrong unless TM_SDO is past 80% of VDD for a
    # one or below 20% for a zero at its strobe.

    set shifts [measure::crossings $time $tm_shift $half rise]
    if {[llength $shifts] != 4} {
        error "[llength $shifts] shift requests, not four"
    }
    set wrong_total 0
    set margin_min 1.0
    set unread 0
    set tester {}
    foreach shift $shifts next [lrange $shifts 1 end] {
        set to [expr {$next eq "" ? [lindex $time end] : $next}]
        set index -1
        foreach enable $enables {
            if {$enable < $shift} { incr index }
        }
        if {$index < 0} {
            error "the shift request at $shift precedes every enable"
        }
        set enable [lindex $enables $index]
        set crossing [lindex $crossings $index]
        set state [expr {[measure::value_at $time $en $shift] > $half ? "high" : "low"}]
        set held [counter::code_at $time $bit_waves $vddl $shift]
        set cycles [expr {($crossing - $enable) / $period}]

        set levels {}
        set wrong 0
        foreach at [measure::strobes $time $clk $tm_shift $vdd [expr {$shift - 1e-9}] $to] \
                expected [split [format %08b $held] ""] {
            set fraction [expr {[measure::value_at $time $tm_sdo $at] / $vdd}]
            lappend levels [format %.2f [expr {abs($fraction) < 0.005 ? 0.0 : $fraction}]]
            set margin [expr {$expected ? $fraction : 1.0 - $fraction}]
            set margin_min [expr {min($margin_min, $margin)}]
            if {$margin <= 0.8} { incr wrong }
        }
        incr wrong_total $wrong
        set rail [lindex [measure::slice $time [list $vddl] $shift $to] 1]
        puts "read at [format %.3f [expr {$shift * 1e6}]] us, enable [expr {$index + 1}],\
            EN $state: TM_SDO at the strobes $levels of VDD, $wrong bits wrong,\
            code kept $held, [format %.2f $cycles] cycles, VDDL\
            [format %.3f [tcl::mathfunc::min {*}$rail]] to [format %.3f [tcl::mathfunc::max {*}$rail]] V"

        figure code_held $held %d
        figure held_error_cycles [measure::code_error $held $enable $crossing $period]
        set timing [sdo_timing $time $tm_sdo $clk $tm_shift $held [expr {$shift - 1e-9}] $to]
        if {[llength $timing] > 0} {
            figure sdo_valid_ns [expr {[lindex $timing 0] * 1e9}] %.3f
            figure sdo_hold_ns [expr {[lindex $timing 1] * 1e9}] %.3f
        }

        if {[catch {
            measure::read_code $time $tm_sdo $clk $tm_shift $vdd [expr {$shift - 1e-9}] $to
        } code]} {
            puts "read at [format %.3f [expr {$shift * 1e6}]] us: no tester code, $code"
            incr unread
        } else {
            lappend tester [list $code [measure::code_error $code $enable $crossing $period]]
        }
    }
    figure sdo_wrong_bits $wrong_total %d
    figure sdo_level_min_pct [expr {$margin_min * 100}] %.1f

    # The tester codes stand only when every read gave one, so a read with
    # a bit between the levels leaves the tester code's row unmeasured
    if {$unread == 0} {
        foreach entry $tester {
            figure code [lindex $entry 0] %d
            figure code_error_cycles [lindex $entry 1]
        }
    }

} message]} {
    fail $message
}

stress_and_cpu
