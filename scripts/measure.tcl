# ----------------------------------------------------------------------------
# measure.tcl  waveform measurements for the truboost benches
# ----------------------------------------------------------------------------

namespace eval measure {
    namespace export *
}

# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

# Reads an ngspice wrdata table (one time column, then one column a signal,
# lines starting with # ignored).
# Returns a dict from each name in columns to its list of values, with time
# under "time". Any line that is not exactly that many numbers is an error.
proc measure::read_table {path columns} {
    if {![file exists $path]} {
        error "measure: waveform file $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set names [linsert $columns 0 time]
    set width [llength $names]
    foreach name $names { set data($name) {} }
    set rows 0
    set last ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $lineno has [llength $fields] fields, expected $width"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $lineno holds '$field', which is no number"
            }
        }
        set time [lindex $fields 0]
        if {$last ne "" && $time < $last} {
            error "measure: $path line $lineno goes back in time"
        }
        set last $time
        foreach name $names field $fields { lappend data($name) $field }
        incr rows
    }
    if {$rows < 2} {
        error "measure: $path holds $rows samples, too few for a waveform"
    }
    set result {}
    foreach name $names { dict set result $name $data($name) }
    return $result
}

# ----------------------------------------------------------------------------
# Crossings and edges
# ----------------------------------------------------------------------------

# Times at which v crosses level in direction rise or fall, between from
# and to, by linear interpolation.
proc measure::crossings {time values level direction {from -inf} {to inf}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set result {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $from && $t0 <= $to} {
            set up   [expr {$v0 < $level && $v1 >= $level}]
            set down [expr {$v0 > $level && $v1 <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set at [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$at >= $from && $at <= $to} { lappend result $at }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::first_crossing {time values level direction {from -inf} {to inf}} {
    set all [crossings $time $values $level $direction $from $to]
    if {[llength $all] == 0} {
        error "measure: no $direction crossing of $level between $from and $to"
    }
    return [lindex $all 0]
}

# Value of the waveform at one time, by linear interpolation.
proc measure::value_at {time values at} {
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    if {$at < $t0 || $at > [lindex $time end]} {
        error "measure: time $at lies outside the waveform"
    }
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $at} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# ----------------------------------------------------------------------------
# Bottom-plate timing
# ----------------------------------------------------------------------------

# Crossings of level in time order as {time rise|fall}. A sample exactly at
# the level counts as below it, so rises and falls always alternate.
proc measure::edges {time values level} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "measure: [llength $values] values for [llength $time] time points"
    }
    set result {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    set high [expr {$v0 > $level}]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set now [expr {$v1 > $level}]
        if {$now != $high} {
            set at [expr {$t0 + ($level - $v0) * double($t1 - $t0) / ($v1 - $v0)}]
            lappend result [list $at [expr {$now ? "rise" : "fall"}]]
            set high $now
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Spans {from to} during which the waveform is above level.
proc measure::high_spans {time values level} {
    set spans {}
    set start [lindex $time 0]
    foreach edge [edges $time $values $level] {
        lassign $edge at direction
        if {$direction eq "rise"} {
            set start $at
        } else {
            lappend spans [list $start $at]
        }
    }
    if {[lindex $values end] > $level} {
        lappend spans [list $start [lindex $time end]]
    }
    return $spans
}

# Index of the edge of the other direction nearest to a time within
# window, or -1 if there is none.
proc measure::nearest_opposite {edges at direction window} {
    set best -1
    set best_distance $window
    set index 0
    foreach edge $edges {
        set distance [expr {abs([lindex $edge 0] - $at)}]
        if {[lindex $edge 1] ne $direction && $distance <= $best_distance} {
            if {$best < 0 || $distance < $best_distance} {
                set best $index
                set best_distance $distance
            }
        }
        incr index
    }
    return $best
}

# Skew of two bottom plates at every phase change: the rising plate's
# crossing less the falling plate's. A rise and a fall of the other plate
# form a pair when each is the other's nearest opposite edge within window.
# Returns a dict with changes, a list of {skew at rising} where rising is a
# or b, and lone, the times of unpaired edges (starts and stops).
proc measure::plate_skews {time a b level {window 5e-9}} {
    set edges(a) [edges $time $a $level]
    set edges(b) [edges $time $b $level]

    # Nearest candidates
    foreach {plate other} {a b b a} {
        set choice($plate) {}
        foreach edge $edges($plate) {
            lassign $edge at direction
            lappend choice($plate) [nearest_opposite $edges($other) $at $direction $window]
        }
        set paired($plate) [lrepeat [llength $edges($plate)] 0]
    }

    # Mutual pairs
    set changes {}
    set index 0
    foreach edge $edges(a) partner $choice(a) {
        if {$partner >= 0 && [lindex $choice(b) $partner] == $index} {
            lset paired(a) $index 1
            lset paired(b) $partner 1
            lassign $edge at_a direction
            set at_b [lindex $edges(b) $partner 0]
            if {$direction eq "rise"} {
                lappend changes [list [expr {$at_a - $at_b}] $at_a a]
            } else {
                lappend changes [list [expr {$at_b - $at_a}] $at_b b]
            }
        }
        incr index
    }

    # Unpaired edges must have the other plate still
    set lone {}
    foreach {plate other} {a b b a} {
        foreach edge $edges($plate) partner $choice($plate) done $paired($plate) {
            if {$done} continue
            lassign $edge at direction
            if {$partner >= 0} {
                error "measure: the $direction of plate $plate at $at and the nearest edge of plate $other at [lindex $edges($other) $partner 0] do not pair with each other"
            }
            foreach other_edge $edges($other) other_done $paired($other) {
                if {!$other_done && abs([lindex $other_edge 0] - $at) <= $window} {
                    error "measure: plate $plate has a $direction at $at and plate $other a [lindex $other_edge 1] at [lindex $other_edge 0], and they do not pair"
                }
            }
            lappend lone $at
        }
    }

    if {[llength $changes] == 0} {
        error "measure: no phase change in which both plates move"
    }
    return [dict create changes [lsort -real -index 1 $changes] lone [lsort -real $lone]]
}

# Time points inside [from, to] and the values of each waveform there, as
# a list of lists beginning with the time.
proc measure::slice {time waveforms from to} {
    set first [lsearch -real -sorted -bisect $time $from]
    if {$first < 0 || [lindex $time $first] < $from} { incr first }
    set last [lsearch -real -sorted -bisect $time $to]
    if {$last < $first} {
        error "measure: no time point between $from and $to"
    }
    set result [list [lrange $time $first $last]]
    foreach values $waveforms {
        if {[llength $values] != [llength $time]} {
            error "measure: [llength $values] values for [llength $time] time points"
        }
        lappend result [lrange $values $first $last]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Window statistics
# ----------------------------------------------------------------------------

# Time average over [from, to] by the trapezoid rule.
proc measure::average {time values from to} {
    if {$to <= $from} {
        error "measure: empty averaging window $from to $to"
    }
    set area 0.0
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "measure: averaging window $from to $to exceeds the waveform"
    }
    return [expr {$area / ($to - $from)}]
}

# Largest mean over any window of the given width inside [from, to], as
# {mean start}. The trapezoid integral is built once, and each window start
# is a time point of the waveform or the last possible start.
proc measure::max_window_mean {time values width from to} {
    if {$width <= 0} {
        error "measure: window width $width is not positive"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "measure: span $from to $to exceeds the waveform"
    }
    if {$to - $from < $width} {
        error "measure: span $from to $to is shorter than the window $width"
    }

    # Running integral at every time point
    set area [list 0.0]
    set total 0.0
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend area $total
        set t0 $t1
        set v0 $v1
    }

    set last [expr {$to - $width}]
    set starts [list $from]
    foreach t $time {
        if {$t > $from && $t < $last} { lappend starts $t }
    }
    lappend starts $last

    set best -inf
    set best_at $from
    set index 0
    set upper 0
    foreach start $starts {
        set stop [expr {$start + $width}]
        set mean [expr {([integral_at $time $values $area $stop upper] \
            - [integral_at $time $values $area $start index]) / $width}]
        if {$mean > $best} {
            set best $mean
            set best_at $start
        }
    }
    return [list $best $best_at]
}

# Integral from the first time point to at, from the running integral.
# The index variable named by hint is the search start and is moved on,
# so rising times cost one pass in all.
proc measure::integral_at {time values area at hint} {
    upvar $hint index
    set count [llength $time]
    while {$index < $count - 2 && [lindex $time [expr {$index + 1}]] < $at} {
        incr index
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    set span [expr {min(max($at - $t0, 0.0), $t1 - $t0)}]
    set va $v0
    set vb [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * $span / ($t1 - $t0) : $v0}]
    return [expr {[lindex $area $index] + 0.5 * ($va + $vb) * $span}]
}

proc measure::peak_to_peak {time values from to} {
    set low inf
    set high -inf
    foreach t $time v $values {
        if {$t >= $from && $t <= $to} {
            set low  [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$low == inf} {
        error "measure: no sample between $from and $to"
    }
    return [expr {$high - $low}]
}

# Whole hold periods in [from, to]: the span from the first to the last
# rising edge of hold inside the window. Fails when the window holds no
# whole period, because a cut sawtooth biases the mean.
proc measure::hold_span {time hold threshold from to} {
    set edges [crossings $time $hold $threshold rise $from $to]
    if {[llength $edges] < 2} {
        error "measure: window $from to $to holds no whole hold period ([llength $edges] hold edges)"
    }
    return [list [lindex $edges 0] [lindex $edges end] [expr {[llength $edges] - 1}]]
}

# ----------------------------------------------------------------------------
# Start-up and tester code
# ----------------------------------------------------------------------------

# Time from the enable edge to the output's first entry into the band.
proc measure::startup_time {time vout enable_at band_low {to inf}} {
    set entry [first_crossing $time $vout $band_low rise $enable_at $to]
    return [expr {$entry - $enable_at}]
}

# The tester's eight sample times after a shift request, each strobe_lead
# ahead of one of the first eight clock rising edges after the request
# rises. The clock and the request swing to vdd.
namespace eval measure {
    variable strobe_lead 1e-9
}

proc measure::strobes {time clock shift vdd {from -inf} {to inf}} {
    variable strobe_lead
    set half [expr {0.5 * $vdd}]
    set start [first_crossing $time $shift $half rise $from $to]
    set edges [crossings $time $clock $half rise $start $to]
    if {[llength $edges] < 8} {
        error "measure: only [llength $edges] clock edges follow the shift request"
    }
    set result {}
    foreach edge [lrange $edges 0 7] {
        lappend result [expr {$edge - $strobe_lead}]
    }
    return $result
}

# Reads the code shifted out MSB first, a bit at each strobe. sdo swings
# to the rail waveform when one is given, else to vdd.
proc measure::read_code {time sdo clock shift vdd {from -inf} {to inf} {rail {}}} {
    set code 0
    foreach at [strobes $time $clock $shift $vdd $from $to] {
        set level [value_at $time $sdo $at]
        set high [expr {[llength $rail] > 0 ? [value_at $time $rail $at] : $vdd}]
        if {$level > 0.8 * $high} {
            set bit 1
        } elseif {$level < 0.2 * $high} {
            set bit 0
        } else {
            error "measure: TM_SDO is $level V at $at, neither 0 nor 1"
        }
        set code [expr {($code << 1) | $bit}]
    }
    return $code
}

# Tester code less the clock cycles from enable to the first crossing.
proc measure::code_error {code enable_at crossing_at period} {
    if {$crossing_at <= $enable_at} {
        error "measure: the crossing at $crossing_at precedes the enable at $enable_at"
    }
    return [expr {$code - ($crossing_at - $enable_at) / $period}]
}

# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

# Picks the worst of a list of {value label ...} entries: the largest value
# for max, the smallest for min, the largest magnitude for abs.
proc measure::worst {entries mode} {
    if {[llength $entries] == 0} {
        error "measure: nothing to pick a worst from"
    }
    set best ""
    foreach entry $entries {
        set value [lindex $entry 0]
        switch -- $mode {
            max { set key $value }
            min { set key [expr {-$value}] }
            abs { set key [expr {abs($value)}] }
            default { error "measure: worst mode must be max, min or abs, not $mode" }
        }
        if {$best eq "" || $key > $best_key} {
            set best $entry
            set best_key $key
        }
    }
    return $best
}
