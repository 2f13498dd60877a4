# ----------------------------------------------------------------------------
# timing.test  tests of the bottom-plate skew and its windows
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_all {values expected tolerance} {
    if {[llength $values] != [llength $expected]} { return 0 }
    foreach value $values wanted $expected {
        if {![near $value $wanted $tolerance]} { return 0 }
    }
    return 1
}

proc plate_case {name {columns {a b}}} {
    set wave [measure::read_table [file join $::cases $name] $columns]
    measure::plate_skews [dict get $wave time] [dict get $wave a] [dict get $wave b] 0.9
}

proc skews_of {timing} {
    set result {}
    foreach change [dict get $timing changes] { lappend result [lindex $change 0] }
    return $result
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

test edges-1 {the ramp rises at 2 us and falls at 4 us} -body {
    set wave [measure::read_table [file join $cases ramp.txt] v]
    set edges [measure::edges [dict get $wave time] [dict get $wave v] 1.0]
    list [llength $edges] [near [lindex $edges 0 0] 2e-6 1e-12] [lindex $edges 0 1] \
         [near [lindex $edges 1 0] 4e-6 1e-12] [lindex $edges 1 1]
} -result {2 1 rise 1 fall}

test edges-2 {a sample at the level counts as below} -body {
    list [measure::edges {0 1 2 3} {0 1 1 0} 1] [measure::edges {0 1 2} {0 1 2} 1] \
         [measure::edges {0 1} {0 2} 1]
} -result {{} {{1.0 rise}} {{0.5 rise}}}

test edges-3 {values of another length than time fail} -body {
    measure::edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*2 values for 3 time points*}

# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------

test skew-1 {every swap gives its skew, rise less fall, in time order} -body {
    set timing [plate_case plates.txt]
    set rising {}
    foreach change [dict get $timing changes] { lappend rising [lindex $change 2] }
    list [near_all [skews_of $timing] {0.4e-9 -0.6e-9 -0.2e-9 0.3e-9} 1e-13] $rising
} -result {1 {b a b a}}

test skew-2 {plates read the other way round keep the skews} -body {
    set timing [plate_case plates.txt {b a}]
    set rising {}
    foreach change [dict get $timing changes] { lappend rising [lindex $change 2] }
    list [near_all [skews_of $timing] {0.4e-9 -0.6e-9 -0.2e-9 0.3e-9} 1e-13] $rising
} -result {1 {a b a b}}

test skew-3 {swap times are the rising crossings} -body {
    set at {}
    foreach change [dict get [plate_case plates.txt] changes] { lappend at [lindex $change 1] }
    near_all $at {15.2e-9 24.7e-9 34.9e-9 45.15e-9} 1e-13
} -result 1

test skew-4 {largest and smallest skew, early and late} -body {
    set early [dict get [plate_case plates.txt] changes]
    set late [dict get [plate_case plates_late.txt] changes]
    list [near [lindex [measure::worst $early max] 0] 0.4e-9 1e-13] \
         [near [lindex [measure::worst $early min] 0] -0.6e-9 1e-13] \
         [near [lindex [measure::worst $late max] 0] 0.8e-9 1e-13] \
         [near [lindex [measure::worst $late min] 0] -0.5e-9 1e-13]
} -result {1 1 1 1}

test skew-5 {largest magnitude keeps its sign, after and before the other sign} -body {
    set early [dict get [plate_case plates.txt] changes]
    set late [dict get [plate_case plates_late.txt] changes]
    list [near [lindex [measure::worst $early abs] 0] -0.6e-9 1e-13] \
         [near [lindex [measure::worst $late abs] 0] 0.8e-9 1e-13]
} -result {1 1}

test skew-6 {the start and the stop are lone edges} -body {
    near_all [dict get [plate_case plates.txt] lone] {5e-9 55e-9} 1e-13
} -result 1

test skew-7 {a pair farther apart than the window is not paired} -body {
    set time {0 1e-9 2e-9 7e-9 8e-9 9e-9}
    set a    {0 0    1.8  1.8  1.8  1.8}
    set b    {1.8 1.8 1.8 1.8 0    0}
    list [near [lindex [dict get [measure::plate_skews $time $a $b 0.9 8e-9] changes] 0 0] \
              -6e-9 1e-13] \
         [catch {measure::plate_skews $time $a $b 0.9}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

test spans-1 {spans above the level, one open at the end} -body {
    measure::high_spans {0 1 2 3 4 5 6} {0 2 2 0 0 2 2} 1
} -result {{0.5 2.5} {4.5 6}}

test spans-2 {a waveform high from the start opens at the first point} -body {
    measure::high_spans {0 1 2 3} {2 2 0 0} 1
} -result {{0 1.5}}

test spans-3 {a waveform never above the level has no span} -body {
    measure::high_spans {0 1 2} {0 1 0} 1
} -result {}

test slice-1 {the points inside the window, ends included} -body {
    measure::slice {0 1 2 3 4 5} {{10 11 12 13 14 15} {5 4 3 2 1 0}} 1 3.5
} -result {{1 2 3} {11 12 13} {4 3 2}}

test slice-2 {a window between two points fails} -body {
    measure::slice {0 1 2 3} {{0 1 2 3}} 1.2 1.8
} -returnCodes error -match glob -result {*no time point*}

test slice-3 {a short waveform fails} -body {
    measure::slice {0 1 2 3} {{0 1 2}} 0 3
} -returnCodes error -match glob -result {*3 values for 4 time points*}

# ----------------------------------------------------------------------------
# Broken plates
# ----------------------------------------------------------------------------

test broken-1 {both plates rising together fail} -body {
    measure::plate_skews {0 1e-9 2e-9 3e-9} {0 0 1.8 1.8} {0 0 1.8 1.8} 0.9
} -returnCodes error -match glob -result {*do not pair*}

test broken-2 {a rise whose nearest fall pairs with a nearer rise fails} -body {
    set time {0 9.9e-9 10.1e-9 10.9e-9 11.1e-9 11.7e-9 11.9e-9 12e-9 12.2e-9 13e-9}
    set a    {0 0      1.8     1.8     0       0       0       0     1.8     1.8}
    set b    {1.8 1.8  1.8     1.8     1.8     1.8     0       0     0       0}
    measure::plate_skews $time $a $b 0.9
} -returnCodes error -match glob -result {*rise of plate a at *nearest edge of plate b*do not pair*}

test broken-3 {a plate that never moves fails} -body {
    measure::plate_skews {0 1e-9 2e-9 3e-9} {0 0 1.8 1.8} {0 0 0 0} 0.9
} -returnCodes error -match glob -result {*no phase change*}

test broken-4 {a garbled plate file fails} -setup {
    set path [makeFile "0 0 1.8\n1e-9 0.9 0.x9\n2e-9 1.8 0\n" garbled_plates.txt]
} -body {
    measure::read_table $path {a b}
} -cleanup {
    removeFile garbled_plates.txt
} -returnCodes error -match glob -result {*line 2 holds '0.x9', which is no number*}

test broken-5 {a missing plate column fails} -body {
    measure::read_table [file join $cases plates.txt] {a b c}
} -returnCodes error -match glob -result {*has 3 fields, expected 4*}

test broken-6 {a missing plate file fails} -body {
    measure::read_table [file join $cases no_plates.txt] {a b}
} -returnCodes error -match glob -result {*no_plates.txt is missing*}

cleanupTests
