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

# Reads the code shifted out MSB first: a bit at each clock falling edge
# from the first one after the shift request rises, eight in all.
proc measure::read_code {time sdo clock shift vdd {from -inf} {to inf}} {
    set half [expr {0.5 * $vdd}]
    set start [first_crossing $time $shift $half rise $from $to]
    set edges [crossings $time $clock $half fall $start $to]
    if {[llength $edges] < 8} {
        error "measure: only [llength $edges] clock edges follow the shift request"
    }
    set code 0
    foreach at [lrange $edges 0 7] {
        set level [value_at $time $sdo $at]
        if {$level > 0.8 * $vdd} {
            set bit 1
        } elseif {$level < 0.2 * $vdd} {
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
