#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# clkgen_stress_post.tcl  figures of the clock generator stress testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here measure.tcl]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "clkgen_stress_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set half [expr {0.5 * $vdd}]

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

if {[catch {
    set wave [measure::read_table [file join $dir clkgen_stress.txt] \
        {clk en tm_shift run lclk clkc ph1 ph2 idd vout ck1a ck1b ck2a ck2b}]
    foreach name {time clk en tm_shift run lclk clkc ph1 ph2 vout} {
        set $name [dict get $wave $name]
    }

    # LCLK edges, each of which must follow a CLK rising edge
    set clock_rises [measure::crossings $time $clk $half rise]
    set early 0
    set lclk_rises [measure::crossings $time $lclk $half rise]
    foreach at $lclk_rises {
        set lag inf
        foreach edge $clock_rises {
            if {$edge <= $at} { set lag [expr {$at - $edge}] }
        }
        if {$lag > 3e-9} { incr early }
    }
    figure lclk_rises [llength $lclk_rises] %d
    figure lclk_off_grid $early %d

    # CLKC pulse widths
    set widths {}
    foreach rise [measure::crossings $time $clkc $half rise] {
        set falls [measure::crossings $time $clkc $half fall $rise]
        if {[llength $falls] > 0} {
            lappend widths [expr {([lindex $falls 0] - $rise) * 1e9}]
        }
    }
    figure clkc_width_min_ns [tcl::mathfunc::min {*}$widths]
    figure clkc_width_max_ns [tcl::mathfunc::max {*}$widths]

    # Gap between the phases
    set gaps {}
    foreach {early_phase late_phase} [list $ph1 $ph2 $ph2 $ph1] {
        set falls [measure::crossings $time $early_phase $half fall]
        foreach rise [measure::crossings $time $late_phase $half rise] {
            set last ""
            foreach fall $falls {
                if {$fall <= $rise} { set last $fall }
            }
            if {$last ne ""} { lappend gaps [expr {($rise - $last) * 1e9}] }
        }
    }
    figure phase_gap_min_ns [tcl::mathfunc::min {*}$gaps]

    # Bottom-plate skew of each stage
    # Each enabled window is measured on its own. A disable cuts the running
    # phase short and the delayed keepers then rest the plates low, which
    # is no phase change of the running pump.
    set enabled [measure::high_spans $time $en $half]
    set skews {}
    foreach stage {1 2} {
        set changes {}
        set lone 0
        foreach span $enabled {
            lassign [measure::slice $time [list [dict get $wave ck${stage}a] \
                [dict get $wave ck${stage}b]] {*}$span] window_time plate_a plate_b
            set timing [measure::plate_skews $window_time $plate_a $plate_b $half]
            lappend changes {*}[dict get $timing changes]
            incr lone [llength [dict get $timing lone]]
        }
        figure plate_skew_stage${stage}_max_ns [expr {[lindex [measure::worst $changes max] 0] * 1e9}]
        figure plate_skew_stage${stage}_min_ns [expr {[lindex [measure::worst $changes min] 0] * 1e9}]
        figure plate_changes_stage${stage} [llength $changes] %d
        figure plate_lone_edges_stage${stage} $lone %d
        foreach change $changes {
            lappend skews [list {*}$change $stage]
        }
    }
    lassign [measure::worst $skews abs] skew at plate stage
    figure plate_skew_max_ns [expr {abs($skew) * 1e9}]
    puts "plate_skew_worst: [format %.4g [expr {$skew * 1e9}]] ns, stage $stage,\
        CK${stage}[string toupper $plate] rising at [format %.6g [expr {$at * 1e9}]] ns"

    # Rail range
    figure vout_min_v [tcl::mathfunc::min {*}$vout]
    figure vout_max_v [tcl::mathfunc::max {*}$vout]

    # Phases while disabled, from 20 ns after each EN fall
    set disabled_high 0.0
    set en_falls [measure::crossings $time $en $half fall]
    foreach t $time e $en p $ph1 q $ph2 {
        if {$e > $half} continue
        set since inf
        foreach fall $en_falls {
            if {$fall <= $t} { set since [expr {$t - $fall}] }
        }
        if {$since > 20e-9} {
            set disabled_high [expr {max($disabled_high, $p, $q)}]
        }
    }
    figure phase_disabled_v $disabled_high

    # Phase edges while RUN is low, from 20 ns after each RUN fall
    set frozen 0
    set run_falls [measure::crossings $time $run $half fall]
    set run_rises [measure::crossings $time $run $half rise]
    foreach fall $run_falls {
        set end [lindex $time end]
        foreach rise $run_rises {
            if {$rise > $fall} { set end $rise; break }
        }
        foreach phase [list $ph1 $ph2] {
            foreach direction {rise fall} {
                incr frozen [llength [measure::crossings $time $phase $half $direction \
                    [expr {$fall + 20e-9}] $end]]
            }
        }
    }
    figure run_low_periods [llength $run_falls] %d
    figure frozen_phase_edges $frozen %d
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Device stress, also of clkgen and strongarm alone
# ----------------------------------------------------------------------------

if {[catch {
    exec [info nameofexecutable] [file join $here stress_post.tcl] \
        clkgen xgen strongarm xcmp >@ stdout 2>@ stderr
}]} {
    fail "device stress failed"
}
