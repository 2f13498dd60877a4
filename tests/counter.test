# ----------------------------------------------------------------------------
# counter.test  tests of the counter's code and stop figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts counter.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Flat waveforms of one value on two time points
proc flat {value} {
    return [list $value $value]
}

# Bit waveforms, MSB first, of a code held from t = 0 to 1
proc held_bits {code high} {
    set result {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend result [flat [expr {(($code >> $bit) & 1) * $high}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Synthetic window
# ----------------------------------------------------------------------------
# EN (1.8 V) is high from 10 to 200 ns and LCLK (rail 1.5 V) rises at
# 25 + 20k ns while EN is high. The code counts 0, 1, 2 ... at each LCLK
# edge, 0.3 ns after it, and stops at the edge set by stop_edge. HOLD rises
# at hold_at. Samples every 0.1 ns.

proc window {hold_at stop_edge {en_falls 1}} {
    set time {}
    set en {}
    set lclk {}
    set hold {}
    set rail {}
    set codes {}
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i * 1e-10}]
        lappend time $t
        set on [expr {$t >= 10e-9 && (!$en_falls || $t < 200e-9)}]
        lappend en [expr {$on ? 1.8 : 0.0}]
        set phase [expr {fmod($t - 25e-9 + 100e-9, 20e-9)}]
        lappend lclk [expr {($on && $phase < 10e-9) ? 1.5 : 0.0}]
        lappend hold [expr {$t >= $hold_at ? 1.5 : 0.0}]
        lappend rail 1.5
        set edges 0
        for {set k 0} {$k < $stop_edge} {incr k} {
            if {$t >= 25.3e-9 + $k * 20e-9} { incr edges }
        }
        lappend codes $edges
    }
    set bits {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set wave {}
        foreach code $codes { lappend wave [expr {(($code >> $bit) & 1) * 1.5}] }
        lappend bits $wave
    }
    return [list $time $en $lclk $hold $rail $bits]
}

# ----------------------------------------------------------------------------
# Code from the flops
# ----------------------------------------------------------------------------

test code-1 {the first bit is the MSB} -body {
    counter::code_at {0 1} [held_bits 180 1.5] [flat 1.5] 0.5
} -result 180

test code-2 {bits are read against the rail, not a fixed level} -body {
    counter::code_at {0 1} [held_bits 3 1.1] [flat 1.2] 0.5
} -result 3

test code-3 {a bit halfway up the rail fails} -body {
    set bits [held_bits 0 1.5]
    lset bits 3 [flat 0.75]
    counter::code_at {0 1} $bits [flat 1.5] 0.5
} -returnCodes error -match glob -result {*a bit is at 0.50 of the rail*}

test code-4 {a bit read against 1.8 V where the rail is 1.2 V fails} -body {
    counter::code_at {0 1} [held_bits 1 0.9] [flat 1.8] 0.5
} -returnCodes error -match glob -result {*a bit is at 0.50 of the rail*}

test code-5 {no bits fail} -body {
    counter::code_at {0 1} {} [flat 1.5] 0.5
} -returnCodes error -match glob -result {*no bit waveforms*}

# ----------------------------------------------------------------------------
# Stops
# ----------------------------------------------------------------------------

test stops-1 {lead, code before the edge and code kept} -body {
    lassign [window 97e-9 6] time en lclk hold rail bits
    lassign [lindex [counter::stops $time $en $lclk $hold $rail $bits 1.8 20e-9] 0] \
        lead before after
    list [near $lead 8e-9 0.15e-9] $before $after
} -result {1 4 6}

test stops-2 {HOLD just after an edge is timed to the next edge} -body {
    lassign [window 106e-9 6] time en lclk hold rail bits
    lassign [lindex [counter::stops $time $en $lclk $hold $rail $bits 1.8 20e-9] 0] \
        lead before after
    list [near $lead 19e-9 0.15e-9] $before $after
} -result {1 5 6}

test stops-3 {a code that still counts before EN falls fails} -body {
    lassign [window 97e-9 9] time en lclk hold rail bits
    counter::stops $time $en $lclk $hold $rail $bits 1.8 20e-9
} -returnCodes error -match glob -result {*still moves from 8 to 9*}

test stops-4 {an EN that never falls fails} -body {
    lassign [window 97e-9 6 0] time en lclk hold rail bits
    counter::stops $time $en $lclk $hold $rail $bits 1.8 20e-9
} -returnCodes error -match glob -result {*never falls*}

test stops-5 {a window without HOLD fails} -body {
    lassign [window 300e-9 6] time en lclk hold rail bits
    counter::stops $time $en $lclk $hold $rail $bits 1.8 20e-9
} -returnCodes error -match glob -result {*no rise crossing*}

# ----------------------------------------------------------------------------
# Lead span
# ----------------------------------------------------------------------------

test span-1 {span of the leads near the edge, in any order} -body {
    set leads {19.4e-9}
    for {set k 24} {$k >= 0} {incr k -1} { lappend leads [expr {0.1e-9 + $k * 0.25e-9}] }
    lassign [counter::lead_span [lreverse $leads] 0.3e-9 6e-9 0.3e-9] low high
    list [near $low 0.1e-9 1e-15] [near $high 6.1e-9 1e-15]
} -result {1 1}

test span-2 {a gap in the leads fails} -body {
    counter::lead_span {0.1e-9 0.35e-9 1.0e-9 6.1e-9} 0.3e-9 6e-9 0.3e-9
} -returnCodes error -match glob -result {*between 0.35 ns and 1.00 ns*}

test span-3 {leads that stop short of 6 ns fail} -body {
    counter::lead_span {0.1e-9 0.3e-9 0.5e-9 19e-9} 0.3e-9 6e-9 0.3e-9
} -returnCodes error -match glob -result {*6.00 ns or more ahead*}

test span-4 {leads that never reach the edge fail} -body {
    counter::lead_span {0.5e-9 0.7e-9 6.1e-9} 0.3e-9 6e-9 0.3e-9
} -returnCodes error -match glob -result {*within 0.30 ns*}

# ----------------------------------------------------------------------------
# Post scripts on broken run folders
# ----------------------------------------------------------------------------

# Runs a post script in a folder holding the given case files under the
# names given, as {case name ...}
proc run_post {script files} {
    set dir [makeDirectory counter_run]
    foreach {case name} $files {
        file copy -force [file join $::cases $case] [file join $dir $name]
    }
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] \
        [file join $::root scripts $script] 2>@1} output]
    removeDirectory counter_run
    list $code $output
}

test post-1 {a hold timing run folder without the deck fails} -body {
    lassign [run_post hold_timing_post.tcl {}] code output
    list $code [string match "*run.sp is missing*" $output]
} -result {1 1}

test post-2 {a hold timing run folder without the waveforms fails} -body {
    lassign [run_post hold_timing_post.tcl {counter_run.sp run.sp}] code output
    list $code [string match "*hold_timing.txt is missing*" $output]
} -result {1 1}

test post-3 {a hold timing run with waveforms of other columns fails} -body {
    lassign [run_post hold_timing_post.tcl \
        {counter_run.sp run.sp garbled.txt hold_timing.txt}] code output
    list $code [string match "*hold_timing.txt line 2 has 3 fields, expected 14*" $output]
} -result {1 1}

test post-4 {a hold timing deck without its window count fails} -body {
    lassign [run_post hold_timing_post.tcl {regulation_run.sp run.sp}] code output
    list $code [string match "*sets no .param windows*" $output]
} -result {1 1}

test post-5 {a start-up run folder with cells and without the waveforms fails} -body {
    lassign [run_post startup_cells_post.tcl {counter_run.sp run.sp}] code output
    list $code [string match "*startup_cells.txt is missing*" $output]
} -result {1 1}

test post-6 {a start-up run with waveforms of other columns fails} -body {
    lassign [run_post startup_cells_post.tcl \
        {counter_run.sp run.sp garbled.txt startup_cells.txt}] code output
    list $code [string match "*startup_cells.txt line 2 has 3 fields, expected 17*" $output]
} -result {1 1}

cleanupTests
