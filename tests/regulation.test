# ----------------------------------------------------------------------------
# regulation.test  tests of the regulation figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts regulation.tcl]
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

# Piecewise-linear waveforms on the union of their break points. Each
# argument is a list of {time value} points, flat, in time order.
proc pwl_set {args} {
    set times {}
    foreach points $args {
        foreach {t v} $points { lappend times $t }
    }
    set times [lsort -real -unique $times]
    set result [list $times]
    foreach points $args {
        set pt {}
        set pv {}
        foreach {t v} $points {
            lappend pt $t
            lappend pv $v
        }
        set values {}
        foreach t $times {
            if {$t <= [lindex $pt 0]} {
                lappend values [lindex $pv 0]
            } elseif {$t >= [lindex $pt end]} {
                lappend values [lindex $pv end]
            } else {
                lappend values [measure::value_at $pt $pv $t]
            }
        }
        lappend result $values
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sequence of the deck
# ----------------------------------------------------------------------------

test number-1 {engineering notation, scale words and units} -body {
    set values {}
    foreach text {503n 16810.2n 20.803u 1.5meg 2m 2M 10uA 4.2 1e-6 .5p 3mil} {
        lappend values [regulation::spice_number $text]
    }
    near_all $values {503e-9 16810.2e-9 20.803e-6 1.5e6 2e-3 2e-3 10e-6 4.2 1e-6 0.5e-12 76.2e-6} 1e-18
} -result 1

test number-2 {a garbled number fails} -body {
    regulation::spice_number 5o3n
} -returnCodes error -match glob -result {*'5o3n' is no SPICE number*}

test deck-1 {sequence times read from the deck, top level only} -body {
    set sequence [regulation::deck_params [file join $cases regulation_run.sp] \
        {t_arm t_dis1 t_sh1 t_dis2 t_edge}]
    list [near [dict get $sequence t_arm] 6.5e-6 1e-15] \
         [near [dict get $sequence t_dis1] 16.503e-6 1e-15] \
         [near [dict get $sequence t_sh1] 16.8102e-6 1e-15] \
         [near [dict get $sequence t_dis2] 20.803e-6 1e-15] \
         [near [dict get $sequence t_edge] 0.5e-9 1e-18]
} -result {1 1 1 1 1}

test deck-2 {a parameter given twice takes its last value, in any case} -body {
    near [dict get [regulation::deck_params [file join $cases regulation_run.sp] {i_load}] i_load] \
        10e-6 1e-18
} -result 1

test deck-3 {a parameter the deck does not set fails} -body {
    regulation::deck_params [file join $cases regulation_run.sp] {t_arm t_en3}
} -returnCodes error -match glob -result {*sets no .param t_en3*}

test deck-4 {an expression is no plain number and fails} -body {
    regulation::deck_params [file join $cases regulation_run.sp] {t_late}
} -returnCodes error -match glob -result {*t_late = \{t_dis2 + 1u\}*no plain number*}

test deck-5 {a missing deck fails} -body {
    regulation::deck_params [file join $cases no_run.sp] {t_arm}
} -returnCodes error -match glob -result {*no_run.sp is missing*}

test deck-6 {a garbled value fails} -setup {
    set path [makeFile ".param t_arm = 65O0n\n.end\n" garbled_run.sp]
} -body {
    regulation::deck_params $path {t_arm}
} -cleanup {
    removeFile garbled_run.sp
} -returnCodes error -match glob -result {*t_arm = 65O0n*no plain number*}

# ----------------------------------------------------------------------------
# Supply and load currents
# ----------------------------------------------------------------------------

test supply-1 {a supply that delivers 280 uA reads negative in ngspice and positive here} -body {
    near [regulation::supply_current {0 1e-6 2e-6} {-280e-6 -280e-6 -280e-6} 0 2e-6] 280e-6 1e-15
} -result 1

test supply-2 {a supply current of the wrong sign fails} -body {
    regulation::supply_current {0 1e-6 2e-6} {280e-6 280e-6 280e-6} 0 2e-6
} -returnCodes error -match glob -result {*delivers -280 uA*wrong sign*}

test load-1 {a load probe that reads nothing fails} -body {
    regulation::load_current {0 1e-6 2e-6} {0 0 0} 0 2e-6
} -returnCodes error -match glob -result {*probe reads 0 uA*}

test load-2 {a load probe of the wrong sign fails} -body {
    regulation::load_current {0 1e-6 2e-6} {-50e-6 -50e-6 -50e-6} 0 2e-6
} -returnCodes error -match glob -result {*probe reads -50 uA*}

# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

test efficiency-1 {50 uA at 4.2 V from 280 uA at 1.8 V is 41.67%} -body {
    set time {0 1e-6 2e-6}
    near [regulation::efficiency $time {4.2 4.2 4.2} {50e-6 50e-6 50e-6} \
        {-280e-6 -280e-6 -280e-6} 1.8 0 2e-6] [expr {100 * 4.2 * 50 / (1.8 * 280)}] 1e-9
} -result 1

test efficiency-2 {10 uA at 4.2 V from 120 uA at 1.98 V is 17.68%, from the probe, not i_load} -body {
    set time {0 1e-6 2e-6}
    near [regulation::efficiency $time {4.2 4.2 4.2} {10e-6 10e-6 10e-6} \
        {-120e-6 -120e-6 -120e-6} 1.98 0 2e-6] [expr {100 * 4.2 * 10 / (1.98 * 120)}] 1e-9
} -result 1

test efficiency-3 {the output power is the mean of VOUT times I_load, not the product of means} -body {
    # 4.0 V at 20 uA for 1 us, then 4.4 V at 80 uA: 216 uW, against 210 uW
    # from the means
    set time {0 1e-6 1e-6 2e-6}
    near [regulation::efficiency $time {4.0 4.0 4.4 4.4} {20e-6 20e-6 80e-6 80e-6} \
        {-200e-6 -200e-6 -200e-6 -200e-6} 1.8 0 2e-6] [expr {100 * 216.0 / (1.8 * 200)}] 1e-9
} -result 1

test efficiency-4 {only the window counts} -body {
    # Load of 50 uA inside [1 us, 2 us] and 10 uA outside it
    set time {0 0.999e-6 1e-6 2e-6 2.001e-6 3e-6}
    near [regulation::efficiency $time {4.2 4.2 4.2 4.2 4.2 4.2} \
        {10e-6 10e-6 50e-6 50e-6 10e-6 10e-6} {-280e-6 -280e-6 -280e-6 -280e-6 -280e-6 -280e-6} \
        1.8 1e-6 2e-6] [expr {100 * 4.2 * 50 / (1.8 * 280)}] 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
# Enables at 0.5 and 7 us (EN crosses VDD/2 0.5 ns later). VOUT ramps at
# 4.3 V/us from each enable and then follows a sawtooth with peaks every
# 0.5 us from 1.5 us, where HOLD rises (crossing VDD/2 1 ns after the peak).
# load_on falls 1 ns after the HOLD edge at 3 us, the first after t_arm.

set sequence {t_arm 2.9e-6 t_dis1 5.8e-6 t_dis2 9e-6}

proc sequence_case {{load_fall 3.001e-6} {third_enable 0}} {
    set en {0 0  0.5e-6 0  0.501e-6 1.8  5.8e-6 1.8  5.801e-6 0  7e-6 0  7.001e-6 1.8
            9e-6 1.8  9.001e-6 0  10e-6 0}
    if {$third_enable} {
        set en {0 0  0.5e-6 0  0.501e-6 1.8  5.8e-6 1.8  5.801e-6 0  7e-6 0  7.001e-6 1.8
                8.5e-6 1.8  8.501e-6 0  8.6e-6 0  8.601e-6 1.8  9e-6 1.8  9.001e-6 0  10e-6 0}
    }
    set vout {0 0  0.5e-6 0  1.5e-6 4.3}
    set hold {0 0}
    for {set k 1} {$k <= 9} {incr k} {
        set peak [expr {1.5e-6 + 0.5e-6 * $k}]
        lappend vout [expr {$peak - 0.1e-6}] 4.1 $peak 4.3
        lappend hold [expr {$peak - 0.5e-6}] 1.8 [expr {$peak - 0.1e-6}] 1.8 \
                     [expr {$peak - 0.099e-6}] 0 $peak 0 [expr {$peak + 2e-9}] 1.8
    }
    lappend vout 6.3e-6 0  7e-6 0  8e-6 4.3  10e-6 4.3
    lappend hold 10e-6 1.8
    set load_on [list 0 1  $load_fall 1  [expr {$load_fall + 1e-9}] 0  10e-6 0]
    pwl_set $en $vout $hold $load_on
}

test windows-1 {enables, start-up and the first crossings of 4.2 V} -body {
    lassign [sequence_case] time en vout hold load_on
    set windows [regulation::windows $time $vout $hold $en $load_on 1.8 $sequence]
    set entry [expr {3.99 / 4.3e6}]
    set target [expr {4.2 / 4.3e6}]
    list [near_all [dict get $windows enables] {0.5005e-6 7.0005e-6} 1e-15] \
         [near_all [dict get $windows starts] \
             [list [expr {0.5e-6 + $entry - 0.5005e-6}] [expr {7e-6 + $entry - 7.0005e-6}]] 1e-15] \
         [near_all [dict get $windows crossings] \
             [list [expr {0.5e-6 + $target}] [expr {7e-6 + $target}]] 1e-15] \
         [near [dict get $windows step] 3.0015e-6 1e-15]
} -result {1 1 1 1}

test windows-2 {the loaded window runs from the settled start to the step, the unloaded one to t_dis1} -body {
    # The loaded window opens 0.5 us after the entry at 1.43 us, so the
    # HOLD edge at 1.5 us is left out.
    lassign [sequence_case] time en vout hold load_on
    set windows [regulation::windows $time $vout $hold $en $load_on 1.8 $sequence]
    lassign [dict get $windows loaded] from to count
    lassign [dict get $windows unloaded] from0 to0 count0
    list [near $from 2.001e-6 1e-15] [near $to 3.001e-6 1e-15] $count \
         [near $from0 3.001e-6 1e-15] [near $to0 5.501e-6 1e-15] $count0
} -result {1 1 2 1 1 5}

test windows-3 {a later load step moves the boundary of both windows} -body {
    lassign [sequence_case 4.001e-6] time en vout hold load_on
    set windows [regulation::windows $time $vout $hold $en $load_on 1.8 $sequence]
    list [lrange [dict get $windows loaded] 2 2] [lrange [dict get $windows unloaded] 2 2] \
         [near [lindex [dict get $windows unloaded] 0] 4.001e-6 1e-15]
} -result {4 3 1}

test windows-4 {a load that never steps fails} -body {
    lassign [sequence_case 20e-6] time en vout hold load_on
    regulation::windows $time $vout $hold $en $load_on 1.8 $sequence
} -returnCodes error -match glob -result {*no fall crossing of 0.5*}

test windows-5 {a third enable fails} -body {
    lassign [sequence_case 3.001e-6 1] time en vout hold load_on
    regulation::windows $time $vout $hold $en $load_on 1.8 $sequence
} -returnCodes error -match glob -result {*expected two enables, found 3*}

test windows-6 {a sequence that does not fit the enables fails} -body {
    lassign [sequence_case] time en vout hold load_on
    regulation::windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6 t_dis1 7.5e-6 t_dis2 9e-6}
} -returnCodes error -match glob -result {*do not fit*}

# ----------------------------------------------------------------------------
# Band bench windows
# ----------------------------------------------------------------------------
# One enable at 0.5 us and no disable. VOUT ramps and follows the sawtooth
# of sequence_case until the run ends at end_at, with HOLD rising 2 ns
# after each peak, and load_on falls 1 ns after the HOLD edge at 3 us.

proc band_case {end_at {disable 0}} {
    set en {0 0  0.5e-6 0  0.501e-6 1.8}
    if {$disable} {
        lappend en 4.2e-6 1.8  4.201e-6 0
    }
    lappend en $end_at [lindex $en end]
    set vout {0 0  0.5e-6 0  1.5e-6 4.3}
    set hold {0 0}
    for {set peak 2.0e-6} {$peak < $end_at - 1e-9} {set peak [expr {$peak + 0.5e-6}]} {
        lappend vout [expr {$peak - 0.1e-6}] 4.1 $peak 4.3
        lappend hold [expr {$peak - 0.5e-6}] 1.8 [expr {$peak - 0.1e-6}] 1.8 \
                     [expr {$peak - 0.099e-6}] 0 $peak 0 [expr {$peak + 2e-9}] 1.8
    }
    lappend vout $end_at 4.2
    lappend hold $end_at 1.8
    set load_on [list 0 1  3.001e-6 1  3.002e-6 0  $end_at 0]
    pwl_set $en $vout $hold $load_on
}

test band-1 {one enable, the loaded window to the step and the unloaded one to the end} -body {
    lassign [band_case 5.3e-6] time en vout hold load_on
    set windows [regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6}]
    lassign [dict get $windows loaded] from to count
    lassign [dict get $windows unloaded] from0 to0 count0
    list [llength [dict get $windows enables]] \
         [near [lindex [dict get $windows starts] 0] [expr {3.99 / 4.3e6 - 0.5e-9}] 1e-15] \
         [near $from 2.001e-6 1e-15] [near $to 3.001e-6 1e-15] $count \
         [near $from0 3.001e-6 1e-15] [near $to0 5.001e-6 1e-15] $count0
} -result {1 1 1 1 2 1 1 4}

test band-2 {a run that ends inside the first period at 0 uA fails} -body {
    lassign [band_case 3.3e-6] time en vout hold load_on
    regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6}
} -returnCodes error -match glob -result {*holds no whole hold period (1 hold edges)*}

test band-6 {a run that stops just after the edge closing the first period at 0 uA gives that period} -body {
    lassign [band_case 3.507e-6] time en vout hold load_on
    set windows [regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6}]
    lassign [dict get $windows unloaded] from0 to0 count0
    list [near $from0 3.001e-6 1e-15] [near $to0 3.501e-6 1e-15] $count0
} -result {1 1 1}

test band-3 {a disable fails} -body {
    lassign [band_case 5.3e-6 1] time en vout hold load_on
    regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6}
} -returnCodes error -match glob -result {*EN falls at 4.20*}

test band-4 {t_arm after the end of the run fails} -body {
    lassign [band_case 5.3e-6] time en vout hold load_on
    regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 6e-6}
} -returnCodes error -match glob -result {*do not fit t_arm 6e-6*}

test band-5 {the regulation bench's two enables fail} -body {
    lassign [sequence_case] time en vout hold load_on
    regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6}
} -returnCodes error -match glob -result {*expected one enable, found 2*}

# ----------------------------------------------------------------------------
# Re-enable bench windows
# ----------------------------------------------------------------------------
# EN rises at 0.5 us, falls at 2.5 us and returns 20 ns later, falls at
# 7.12 us and returns 50 ns later, and the run ends at 11.8 us. VOUT falls
# out of the band in the first gap (3.6 V at the enable) and recovers by
# 2.7 us, but stays in it through the second (4.1 V at the enable). A
# recovery level below the band keeps VOUT out of it until 7.12 us.

proc reenable_case {{recovery 4.2}} {
    set en {0 0  0.5e-6 0  0.5001e-6 1.8  2.5e-6 1.8  2.5001e-6 0
            2.52e-6 0  2.5201e-6 1.8  7.12e-6 1.8  7.1201e-6 0
            7.17e-6 0  7.1701e-6 1.8  11.8e-6 1.8}
    set vout [list 0 0  0.5e-6 0  1.5e-6 4.3  2.5e-6 4.3  2.52e-6 3.6 \
        2.7e-6 $recovery  7.12e-6 $recovery  7.17e-6 4.1  7.3e-6 4.2  11.8e-6 4.2]
    pwl_set $en $vout
}

test reenable-1 {off times, levels, entries and ends of both enables after the first} -body {
    lassign [reenable_case] time en vout
    set result {}
    foreach enable [regulation::reenables $time $vout $en 1.8 3e-6] {
        lappend result [near [dict get $enable off] [expr {[dict get $enable at] \
            - ([dict get $enable at] < 5e-6 ? 2.50005e-6 : 7.12005e-6)}] 1e-15]
        foreach key {off level entry end} {
            lappend result [format %.4g [dict get $enable $key]]
        }
    }
    set result
} -result {1 2e-08 3.6 2.637e-06 7.12e-06 1 5e-08 4.1 7.17e-06 1.18e-05}

test reenable-2 {the first entry lies where VOUT crosses 3.99 V on its way back} -body {
    lassign [reenable_case] time en vout
    set entry [dict get [lindex [regulation::reenables $time $vout $en 1.8 3e-6] 0] entry]
    near $entry [expr {2.52e-6 + (3.99 - 3.6) / 0.6 * 0.18e-6}] 1e-15
} -result 1

test reenable-3 {a window shorter than the span after its entry fails} -body {
    lassign [reenable_case] time en vout
    regulation::reenables $time $vout $en 1.8 5e-6
} -returnCodes error -match glob -result {*holds 4.4* us after its band entry, less than 5 us*}

test reenable-4 {an output that never returns to the band fails} -body {
    lassign [reenable_case 3.9] time en vout
    regulation::reenables $time $vout $en 1.8 3e-6
} -returnCodes error -match glob -result {*no rise crossing of 3.99*}

test reenable-5 {one enable and no disable fails} -body {
    lassign [band_case 5.3e-6] time en vout hold load_on
    regulation::reenables $time $vout $en 1.8 3e-6
} -returnCodes error -match glob -result {*found 1 enables*}

test figures-1 {mean and ripple of each window under both names, 50 uA first} -body {
    lassign [band_case 5.3e-6] time en vout hold load_on
    set windows [regulation::band_windows $time $vout $hold $en $load_on 1.8 {t_arm 2.9e-6}]
    set names {}
    set values {}
    foreach {name value format} [regulation::window_figures $time $vout $windows] {
        lappend names $name
        lappend values $value
    }
    # Each whole period from 2 ns after a peak averages 4.2 V
    list $names [near [lindex $values 0] 4.2 2e-3] [near [lindex $values 1] 200 1e-6] \
        [lindex $values 4] [lindex $values 9]
} -result {{vout_mean ripple_mv vout_mean_50ua ripple_50ua_mv hold_periods_50ua vout_mean ripple_mv vout_mean_0ua ripple_0ua_mv hold_periods_0ua} 1 1 2 4}

# ----------------------------------------------------------------------------
# Codes and their enables
# ----------------------------------------------------------------------------

test pair-1 {each read goes with the last enable before it} -body {
    regulation::pair_reads {16.81e-6 20.51e-6} {0.503e-6 17.513e-6} {1.3e-6 18.3e-6}
} -result {{16.81e-6 0.503e-6 1.3e-6} {20.51e-6 17.513e-6 18.3e-6}}

test pair-2 {reads that both follow the second enable fail} -body {
    regulation::pair_reads {18e-6 20.51e-6} {0.503e-6 17.513e-6} {1.3e-6 18.3e-6}
} -returnCodes error -match glob -result {*two shift requests follow the enable at 17.513e-6*}

test pair-3 {a read before every enable fails} -body {
    regulation::pair_reads {0.2e-6 20.51e-6} {0.503e-6 17.513e-6} {1.3e-6 18.3e-6}
} -returnCodes error -match glob -result {*shift request at 0.2e-6 precedes every enable*}

test pair-4 {a missing read fails} -body {
    regulation::pair_reads {20.51e-6} {0.503e-6 17.513e-6} {1.3e-6 18.3e-6}
} -returnCodes error -match glob -result {*1 shift requests for 2 enables*}

test codes-1 {the readout of 150 against 148 cycles is 2 cycles late} -body {
    set wave [measure::read_table [file join $cases readout.txt] {clock shift sdo}]
    set time [dict get $wave time]
    set period [regulation::clock_period $time [dict get $wave clock] 1.8]
    set reads [regulation::codes $time [dict get $wave sdo] [dict get $wave clock] \
        [dict get $wave shift] 1.8 {5e-9} [list [expr {5e-9 + 148 * 20e-9}]] $period]
    list [llength $reads] [lindex $reads 0 0] [near [lindex $reads 0 1] 2.0 1e-9] \
         [near $period 20e-9 1e-15]
} -result {1 150 1 1}

test period-1 {a clock that never rises has no period} -body {
    regulation::clock_period {0 1e-9 2e-9} {0 0 0} 1.8
} -returnCodes error -match glob -result {*CLK rises 0 times*}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

test cpu-1 {the analysis time of the run log in minutes} -body {
    near [regulation::cpu_minutes "No. of Data Rows : 135374\nTotal analysis time (seconds) = 1542.49\n"] \
        25.708166667 1e-6
} -result 1

test cpu-2 {a log without the analysis time fails} -body {
    regulation::cpu_minutes "No. of Data Rows : 135374\n"
} -returnCodes error -match glob -result {*holds no analysis time*}

test cpu-3 {a garbled analysis time fails} -body {
    regulation::cpu_minutes "Total analysis time (seconds) = 15x2.49\n"
} -returnCodes error -match glob -result {*'15x2.49' is no positive number*}

test cpu-4 {a run folder without its log fails} -setup {
    set dir [makeDirectory no_log_run]
} -body {
    regulation::run_cpu_minutes $dir
} -cleanup {
    removeDirectory no_log_run
} -returnCodes error -match glob -result {*run.log is missing*}

# ----------------------------------------------------------------------------
# Post scripts on a broken run folder
# ----------------------------------------------------------------------------

proc run_post {files {script regulation_post.tcl}} {
    set dir [makeDirectory regulation_run]
    foreach file $files { file copy -force [file join $::cases $file] [file join $dir run.sp] }
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] \
        [file join $::root scripts $script] 2>@1} output]
    removeDirectory regulation_run
    list $code $output
}

test post-1 {a run folder without the deck fails} -body {
    lassign [run_post {}] code output
    list $code [string match "*run.sp is missing*" $output]
} -result {1 1}

test post-2 {a run folder without the waveforms fails} -body {
    lassign [run_post {regulation_run.sp}] code output
    list $code [string match "*regulation.txt is missing*" $output]
} -result {1 1}

test post-3 {a band run folder without the waveforms fails} -body {
    lassign [run_post {regulation_run.sp} band_post.tcl] code output
    list $code [string match "*band.txt is missing*" $output]
} -result {1 1}

test post-4 {a re-enable run folder without the waveforms fails} -body {
    lassign [run_post {regulation_run.sp} reenable_post.tcl] code output
    list $code [string match "*reenable.txt is missing*" $output]
} -result {1 1}

test post-5 {a re-enable run folder with a waveform file of other columns fails} -setup {
    set dir [makeDirectory regulation_run]
    file copy -force [file join $cases garbled.txt] [file join $dir reenable.txt]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    set code [catch {exec [info nameofexecutable] \
        [file join $root scripts reenable_post.tcl] 2>@1} output]
    list $code [string match "*reenable.txt line 2 has 3 fields, expected 7*" $output]
} -cleanup {
    removeDirectory regulation_run
} -result {1 1}

cleanupTests
