#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# clkgen_stress_post.tcl  figures of the clock generator stress testbench
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here post.tcl]

set half [expr {0.5 * $vdd}]

# ----------------------------------------------------------------------------
# Sequence of the deck, s
# ----------------------------------------------------------------------------

set t_settle  100e-9
set reads     {510.2e-9 810.2e-9}
set t_read    180e-9

# Widths of the high pulses of a waveform at a level, each with its rise
proc high_widths {time values level {spans {}}} {
    set widths {}
    foreach rise [measure::crossings $time $values $level rise] {
        set falls [measure::crossings $time $values $level fall $rise]
        if {[llength $falls] == 0} continue
        set fall [lindex $falls 0]
        set inside [expr {[llength $spans] == 0}]
        foreach span $spans {
            lassign $span from to
            if {$rise > $from && $fall < $to} { set inside 1 }
        }
        if {$inside} { lappend widths [list [expr {($fall - $rise) * 1e9}] $rise] }
    }
    return $widths
}

# Excursions that leave the low rail but never reach the high one, and
# all excursions, as {runts excursions}
proc runts {time values low high} {
    set count 0
    set excursions 0
    set peak ""
    foreach v $values {
        if {$peak eq ""} {
            if {$v > $low} { set peak $v }
        } elseif {$v < $low} {
            if {$peak < $high} { incr count }
            incr excursions
            set peak ""
        } else {
            set peak [expr {max($peak, $v)}]
        }
    }
    return [list $count $excursions]
}

# Setup and hold of a counter input about every LCLK rising edge
proc margins {time edges values level} {
    set changes [concat [measure::crossings $time $values $level rise] \
                        [measure::crossings $time $values $level fall]]
    set changes [lsort -real $changes]
    set setup {}
    set hold {}
    foreach edge $edges {
        set before ""
        set after ""
        foreach change $changes {
            if {$change <= $edge} {
                set before $change
            } elseif {$after eq ""} {
                set after $change
            }
        }
        if {$before ne ""} { lappend setup [list [expr {($edge - $before) * 1e9}] $edge] }
        if {$after ne ""} { lappend hold [list [expr {($after - $edge) * 1e9}] $edge] }
    }
    return [list [measure::worst $setup min] [measure::worst $hold min]]
}

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

if {[catch {
    set wave [measure::read_table [file join $dir clkgen_stress.txt] \
        {clk en tm_shift run lclk clkc ph1 ph2 idd vout ck1a ck1b ck2a ck2b
         vddl hold tm_l tm_sdo rst_n en_l code0 code1 code2 code3 code4 code5 code6}]
    foreach name {time clk en tm_shift run lclk clkc ph1 ph2 vout vddl hold tm_l tm_sdo} {
        set $name [dict get $wave $name]
    }

    # Logic rail level
    set sum 0.0
    set count 0
    foreach t $time v $vddl {
        if {$t > $t_settle} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} { error "no samples after the rail settles" }
    set rail [expr {$sum / $count}]
    set mid [expr {0.5 * $rail}]
    figure vddl_v $rail

    # LCLK edges, each of which must follow a CLK rising edge
    set clock_rises [measure::crossings $time $clk $half rise]
    set early 0
    set lclk_rises [measure::crossings $time $lclk $mid rise]
    if {[llength $lclk_rises] == 0} { error "LCLK never rises" }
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
    foreach entry [high_widths $time $clkc $mid] { lappend widths [lindex $entry 0] }
    figure clkc_width_min_ns [tcl::mathfunc::min {*}$widths]
    figure clkc_width_max_ns [tcl::mathfunc::max {*}$widths]

    # Shortest high pulses and runts
    set enabled [measure::high_spans $time $en $half]
    lassign [measure::worst [high_widths $time $lclk $mid] min] width at
    figure lclk_high_min_ns $width
    puts "lclk_high_min_at: [format %.6g [expr {$at * 1e9}]] ns"
    set phase_widths [concat [high_widths $time $ph1 $mid $enabled] [high_widths $time $ph2 $mid $enabled]]
    lassign [measure::worst $phase_widths min] width at
    figure ph_high_min_ns $width
    puts "ph_high_min_at: [format %.6g [expr {$at * 1e9}]] ns"
    set runt_count 0
    foreach signal [list $lclk $ph1 $ph2 $clkc] label {LCLK PH1 PH2 CLKC} {
        lassign [runts $time $signal [expr {0.1 * $rail}] [expr {0.9 * $rail}]] count excursions
        if {$excursions == 0} { error "$label never pulses, so no runt can be seen" }
        incr runt_count $count
    }
    figure runt_pulses $runt_count %d

    # Gap between the phases
    set gaps {}
    foreach {early_phase late_phase} [list $ph1 $ph2 $ph2 $ph1] {
        set falls [measure::crossings $time $early_phase $mid fall]
        foreach rise [measure::crossings $time $late_phase $mid rise] {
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
    set disabled_high -inf
    set en_falls [measure::crossings $time $en $half fall]
    if {[llength $en_falls] == 0} { error "EN never falls" }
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
    if {$disabled_high == -inf} { error "no sample 20 ns after an EN fall with EN still low" }
    figure phase_disabled_v $disabled_high

    # Phase edges while RUN is low, from 20 ns after each RUN fall
    set frozen 0
    set run_falls [measure::crossings $time $run $mid fall]
    set run_rises [measure::crossings $time $run $mid rise]
    if {[llength $run_falls] == 0} { error "RUN never falls, so the freeze is not exercised" }
    foreach fall $run_falls {
        set end [lindex $time end]
        foreach rise $run_rises {
            if {$rise > $fall} { set end $rise; break }
        }
        foreach phase [list $ph1 $ph2] {
            foreach direction {rise fall} {
                incr frozen [llength [measure::crossings $time $phase $mid $direction \
                    [expr {$fall + 20e-9}] $end]]
            }
        }
    }
    figure run_low_periods [llength $run_falls] %d
    figure frozen_phase_edges $frozen %d

    # Counter input margins at every LCLK rising edge
    foreach {label values} [list hold $hold tm $tm_l] {
        lassign [margins $time $lclk_rises $values $mid] setup hold_margin
        figure ${label}_setup_min_ns [lindex $setup 0]
        figure ${label}_hold_min_ns [lindex $hold_margin 0]
        puts "${label}_margin_edges: setup at [format %.6g [expr {[lindex $setup 1] * 1e9}]] ns,\
            hold at [format %.6g [expr {[lindex $hold_margin 1] * 1e9}]] ns"
    }

    # Readout with EN high, then with EN low
    # The held code is taken from the flip-flops just before each request,
    # and eight shifts must bring it back.
    set errors 0
    foreach start $reads label {en_high en_low} {
        set held 0
        foreach name {tm_sdo code6 code5 code4 code3 code2 code1 code0} {
            set bit [expr {[measure::value_at $time [dict get $wave $name] [expr {$start - 1e-9}]] > $mid}]
            set held [expr {($held << 1) | $bit}]
        }
        set stop [expr {$start + $t_read}]
        set request [measure::first_crossing $time $tm_shift $half rise [expr {$start - 1e-9}] $stop]
        set shifts 0
        foreach edge [measure::crossings $time $lclk $mid rise $request $stop] {
            if {[measure::value_at $time $tm_l $edge] > $mid} { incr shifts }
        }
        set code [measure::read_code $time $tm_sdo $clk $tm_shift $vdd \
            [expr {$start - 1e-9}] $stop]
        set after 0
        foreach name {tm_sdo code6 code5 code4 code3 code2 code1 code0} {
            set bit [expr {[measure::value_at $time [dict get $wave $name] $stop] > $mid}]
            set after [expr {($after << 1) | $bit}]
        }
        if {$shifts == 0} { error "no shift on LCLK during the read with EN [string range $label 3 end]" }
        figure code_held_$label $held %d
        figure code_read_$label $code %d
        figure shifts_$label $shifts %d
        if {$code != $held || $after != $held} { incr errors }
    }
    figure read_errors $errors %d
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Device stress, also of clkgen and strongarm alone
# ----------------------------------------------------------------------------

device_stress clkgen xgen strongarm xcmp
