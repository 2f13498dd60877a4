# ----------------------------------------------------------------------------
# measure.test  tests of the waveform measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc load_case {name columns} {
    measure::read_table [file join $::cases $name] $columns
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test read-1 {a table gives one list a column, with its values in order} -body {
    set wave [load_case ramp.txt v]
    set time [dict get $wave time]
    set v [dict get $wave v]
    list [llength $time] [llength $v] \
         [near [lindex $time 0] 0 0] [near [lindex $v 0] 0 0] \
         [near [lindex $time 150] 1.5e-6 1e-18] [near [lindex $v 150] 0.5 1e-9] \
         [near [lindex $time 200] 2e-6 1e-18] [near [lindex $v 200] 1.0 1e-9] \
         [near [lindex $time 350] 3.5e-6 1e-18] [near [lindex $v 350] 1.5 1e-9] \
         [near [lindex $time end] 6e-6 1e-18] [near [lindex $v end] 0 0]
} -result {601 601 1 1 1 1 1 1 1 1 1 1}

test read-2 {a missing file fails and names the file} -body {
    measure::read_table [file join $cases no_such_file.txt] v
} -returnCodes error -match glob -result {*no_such_file.txt is missing*}

test read-3 {an empty file fails} -body {
    load_case empty.txt {vout hold}
} -returnCodes error -match glob -result {*holds 0 samples*}

test read-4 {a garbled number fails with its line} -body {
    load_case garbled.txt {vout hold}
} -returnCodes error -match glob -result {*line 4 holds '4.1x0000e+00', which is no number*}

test read-5 {a short row fails with its line} -body {
    load_case short_row.txt {vout hold}
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test read-6 {too many columns asked fails} -body {
    load_case ramp.txt {v extra}
} -returnCodes error -match glob -result {*has 2 fields, expected 3*}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

test cross-1 {rising crossing of the ramp at 2 us} -body {
    set wave [load_case ramp.txt v]
    near [measure::first_crossing [dict get $wave time] [dict get $wave v] 1.0 rise] 2e-6 1e-12
} -result 1

test cross-2 {falling crossing at 4 us, not the rising one} -body {
    set wave [load_case ramp.txt v]
    near [measure::first_crossing [dict get $wave time] [dict get $wave v] 1.0 fall] 4e-6 1e-12
} -result 1

test cross-3 {a window after both crossings finds none} -body {
    set wave [load_case ramp.txt v]
    measure::first_crossing [dict get $wave time] [dict get $wave v] 1.0 rise 4.5e-6
} -returnCodes error -match glob -result {*no rise crossing*}

test cross-4 {a level at half finds a crossing at half the time} -body {
    set wave [load_case ramp.txt v]
    near [measure::first_crossing [dict get $wave time] [dict get $wave v] 0.5 rise] 1.5e-6 1e-12
} -result 1

test cross-5 {a bad direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test start-1 {start-up counts from the enable} -body {
    set wave [load_case ramp.txt v]
    near [measure::startup_time [dict get $wave time] [dict get $wave v] 0.5e-6 1.0] 1.5e-6 1e-12
} -result 1

test start-2 {a crossing before the enable is ignored} -body {
    # The band is crossed at 0.5 us, before the enable at 2 us, and again
    # at 3.5 us
    set time {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set v    {0 2    0    0    2    2}
    near [measure::startup_time $time $v 2e-6 1.0] 1.5e-6 1e-15
} -result 1

# ----------------------------------------------------------------------------
# Mean and ripple over whole hold periods
# ----------------------------------------------------------------------------

test period-1 {two whole periods between the first and last hold edges} -body {
    set wave [load_case sawtooth.txt {vout hold}]
    lassign [measure::hold_span [dict get $wave time] [dict get $wave hold] 0.9 0 6e-6] from to count
    list [near $from 0.195e-6 1e-12] [near $to 4.195e-6 1e-12] $count
} -result {1 1 2}

test period-2 {the mean over whole periods is 4.2 V} -body {
    set wave [load_case sawtooth.txt {vout hold}]
    set time [dict get $wave time]
    lassign [measure::hold_span $time [dict get $wave hold] 0.9 0 6e-6] from to
    near [measure::average $time [dict get $wave vout] $from $to] 4.2 1e-6
} -result 1

test period-3 {the ripple is 200 mV peak to peak} -body {
    set wave [load_case sawtooth.txt {vout hold}]
    set time [dict get $wave time]
    lassign [measure::hold_span $time [dict get $wave hold] 0.9 0 6e-6] from to
    near [measure::peak_to_peak $time [dict get $wave vout] $from $to] 0.2 1e-6
} -result 1

test period-4 {a sawtooth cut mid-period fails} -body {
    set wave [load_case sawtooth_cut.txt {vout hold}]
    measure::hold_span [dict get $wave time] [dict get $wave hold] 0.9 0 4e-6
} -returnCodes error -match glob -result {*no whole hold period (1 hold edges)*}

test period-5 {a mean over a part period is that of the part, 4.2444 V} -body {
    # From the peak at 0.2 us, 4.3 V, down the droop to 4.3 - 0.2 / 1.8 V
    set wave [load_case sawtooth.txt {vout hold}]
    near [measure::average [dict get $wave time] [dict get $wave vout] 0.2e-6 1.2e-6] \
        [expr {4.3 - 0.1 / 1.8}] 1e-6
} -result 1

test average-1 {a window past the waveform fails} -body {
    set wave [load_case ramp.txt v]
    measure::average [dict get $wave time] [dict get $wave v] 0 7e-6
} -returnCodes error -match glob -result {*exceeds the waveform*}

# ----------------------------------------------------------------------------
# Largest windowed mean
# ----------------------------------------------------------------------------
# A 1 V pulse on a 0 V floor: 100 ns wide from 1 us, then 300 ns wide
# from 2 us, with 1 ns edges.

proc pulses {} {
    set time {0 1e-6 1.001e-6 1.1e-6 1.101e-6 2e-6 2.001e-6 2.3e-6 2.301e-6 4e-6}
    set v    {0 0    1        1      0        0    1        1      0        0}
    list $time $v
}

test window-1 {a 300 ns pulse fills a 200 ns window, a 100 ns one half of it} -body {
    lassign [pulses] time v
    lassign [measure::max_window_mean $time $v 200e-9 0 4e-6] wide
    lassign [measure::max_window_mean $time $v 200e-9 0 1.9e-6] narrow
    list [near $wide 1.0 1e-9] [near $narrow 0.5 1e-6]
} -result {1 1}

test window-2 {the window start is that of the largest mean, and the span bounds it} -body {
    # From 2.2 us on only the last 100 ns of the wide pulse remain
    lassign [pulses] time v
    lassign [measure::max_window_mean $time $v 200e-9 2.2e-6 4e-6] mean at
    list [near $mean [expr {0.1005 / 0.2}] 1e-6] [near $at 2.2e-6 1e-12]
} -result {1 1}

test window-3 {a falling level gives the mean of the first window, in either direction of slope} -body {
    set time {0 1e-6}
    lassign [measure::max_window_mean $time {4.4 4.2} 200e-9 0 1e-6] falling at_falling
    lassign [measure::max_window_mean $time {4.2 4.4} 200e-9 0 1e-6] rising at_rising
    list [near $falling 4.38 1e-9] [near $at_falling 0 1e-15] \
         [near $rising 4.38 1e-9] [near $at_rising 0.8e-6 1e-15]
} -result {1 1 1 1}

test window-4 {a span shorter than the window fails} -body {
    lassign [pulses] time v
    measure::max_window_mean $time $v 200e-9 1e-6 1.1e-6
} -returnCodes error -match glob -result {*shorter than the window*}

test window-5 {a span past the waveform fails} -body {
    lassign [pulses] time v
    measure::max_window_mean $time $v 200e-9 0 5e-6
} -returnCodes error -match glob -result {*exceeds the waveform*}

# ----------------------------------------------------------------------------
# Tester code
# ----------------------------------------------------------------------------

test code-1 {the readout gives 150, MSB first} -body {
    set wave [load_case readout.txt {clock shift sdo}]
    measure::read_code [dict get $wave time] [dict get $wave sdo] \
        [dict get $wave clock] [dict get $wave shift] 1.8
} -result 150

test code-2 {code error is code less cycles, with its sign} -body {
    list [near [measure::code_error 75 1e-6 2.5e-6 20e-9] 0.0 1e-9] \
         [near [measure::code_error 73 1e-6 2.5e-6 20e-9] -2.0 1e-9] \
         [near [measure::code_error 77 1e-6 2.5e-6 20e-9] 2.0 1e-9]
} -result {1 1 1}

test code-3 {a crossing before the enable fails} -body {
    measure::code_error 10 2e-6 1e-6 20e-9
} -returnCodes error -match glob -result {*precedes the enable*}

test code-4 {a readout with too few edges fails} -body {
    set wave [load_case readout.txt {clock shift sdo}]
    measure::read_code [dict get $wave time] [dict get $wave sdo] \
        [dict get $wave clock] [dict get $wave shift] 1.8 0 200e-9
} -returnCodes error -match glob -result {*only 5 clock edges*}

test code-5 {a readout on a 1.4 V rail is read against that rail} -body {
    set wave [load_case readout.txt {clock shift sdo}]
    set low {}
    set rail {}
    foreach value [dict get $wave sdo] {
        lappend low [expr {$value * 1.4 / 1.8}]
        lappend rail 1.4
    }
    list [measure::read_code [dict get $wave time] $low \
              [dict get $wave clock] [dict get $wave shift] 1.8 -inf inf $rail] \
         [catch {measure::read_code [dict get $wave time] $low \
              [dict get $wave clock] [dict get $wave shift] 1.8}]
} -result {150 1}

test code-6 {bits that change 12 ns after their edge, past the falling edge, read right} -body {
    set wave [load_case readout.txt {clock shift sdo}]
    set sdo [dict get $wave sdo]
    set late [concat [lrepeat 120 [lindex $sdo 0]] [lrange $sdo 0 end-120]]
    measure::read_code [dict get $wave time] $late \
        [dict get $wave clock] [dict get $wave shift] 1.8
} -result 150

test code-7 {each strobe is 1 ns ahead of a clock rising edge} -body {
    set wave [load_case readout.txt {clock shift sdo}]
    set result {}
    foreach at [measure::strobes [dict get $wave time] [dict get $wave clock] \
            [dict get $wave shift] 1.8] {
        lappend result [format %.0f [expr {$at * 1e9}]]
    }
    set result
} -result {109 129 149 169 189 209 229 249}

# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

test worst-1 {largest of unequal values, either order} -body {
    list [lindex [measure::worst {{1.2 a} {3.4 b}} max] 1] \
         [lindex [measure::worst {{3.4 b} {1.2 a}} max] 1]
} -result {b b}

test worst-2 {smallest of unequal values, either order} -body {
    list [lindex [measure::worst {{1.2 a} {3.4 b}} min] 1] \
         [lindex [measure::worst {{3.4 b} {1.2 a}} min] 1]
} -result {a a}

test worst-3 {largest magnitude keeps its sign, either order} -body {
    list [lindex [measure::worst {{1.5 a} {-1.8 b}} abs] 0] \
         [lindex [measure::worst {{-1.8 b} {1.5 a}} abs] 0]
} -result {-1.8 -1.8}

test worst-4 {nothing to pick from fails} -body {
    measure::worst {} max
} -returnCodes error -match glob -result {*nothing to pick*}

cleanupTests
