# ----------------------------------------------------------------------------
# regulation.tcl  figures of the regulation testbench, as procedures
# ----------------------------------------------------------------------------

namespace eval regulation {
    namespace export *

    # Output band and target, V
    variable band_low  3.99
    variable target    4.2

    # Settling after the first entry into the band, s
    variable settle    0.5e-6

    # Sequence times the windows are built on
    variable sequence  {t_arm t_dis1 t_dis2}

    # The same for the band bench, which has one enable and no disable
    variable band_sequence {t_arm}
}

# ----------------------------------------------------------------------------
# Deck as run
# ----------------------------------------------------------------------------

# SPICE number with an optional scale suffix and unit letters (503n,
# 16810.2n, 1.5meg, 10uA).
proc regulation::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "regulation: '$text' is no SPICE number"
    }
    set suffix [string tolower $suffix]
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# Values of the named top-level .param lines of a netlist. A name given
# twice takes its last value, and a missing name or a value that is no plain
# number is an error.
proc regulation::deck_params {path names} {
    if {![file exists $path]} {
        error "regulation: deck $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set found [dict create]
    set depth 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $line]} { incr depth; continue }
        if {[regexp -nocase {^\.ends(\s|$)} $line]} { incr depth -1; continue }
        if {$depth > 0 || ![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\{[^\}]*\}|'[^']*'|\S+)} $body] {
            dict set found [string tolower $name] $value
        }
    }

    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "regulation: $path sets no .param $name"
        }
        if {[catch {spice_number [dict get $found $key]} value]} {
            error "regulation: .param $name = [dict get $found $key] in $path is no plain number"
        }
        dict set result $name $value
    }
    return $result
}

# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

# ngspice gives a voltage source's current flowing into its positive node,
# so a supply that delivers current reads negative. The supply current is
# its negative, and one that comes out negative on average is an error.
proc regulation::supply_current {time idd from to} {
    set supply {}
    foreach value $idd { lappend supply [expr {-$value}] }
    set mean [measure::average $time $supply $from $to]
    if {$mean <= 0} {
        error "regulation: the supply delivers [format %.4g [expr {$mean * 1e6}]] uA on average, so its current has the wrong sign"
    }
    return $mean
}

# Mean load current through the 0 V probe in series with the sink. The
# probe's positive node is the output, so a load that draws reads positive.
proc regulation::load_current {time iload from to} {
    set mean [measure::average $time $iload $from $to]
    if {$mean <= 0} {
        error "regulation: the load probe reads [format %.4g [expr {$mean * 1e6}]] uA on average, so the sink draws nothing or its sign is swapped"
    }
    return $mean
}

# Efficiency in percent, mean(VOUT * I_load) / (VDD * mean(I_DD)).
proc regulation::efficiency {time vout iload idd vdd from to} {
    set supply [supply_current $time $idd $from $to]
    load_current $time $iload $from $to
    set power {}
    foreach v $vout i $iload { lappend power [expr {$v * $i}] }
    set out [measure::average $time $power $from $to]
    return [expr {100.0 * $out / ($vdd * $supply)}]
}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# Mean CLK period over the whole run, from its rising edges.
proc regulation::clock_period {time clk vdd} {
    set rises [measure::crossings $time $clk [expr {0.5 * $vdd}] rise]
    if {[llength $rises] < 2} {
        error "regulation: CLK rises [llength $rises] times, too few for a period"
    }
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# Enables, start-up and the two load windows from the deck's sequence
# (a dict of t_arm, t_dis1 and t_dis2). Returns a dict of:
#   enables    both EN rising edges
#   starts     time from each enable to the output's entry into the band
#   crossings  first crossing of the target after each enable
#   loaded     {from to periods} of whole hold periods at the full load,
#              from the settled start-up to the load step
#   unloaded   the same from the load step to the first disable
proc regulation::windows {time vout hold en load_on vdd sequence} {
    variable band_low
    variable target
    variable settle
    foreach name {t_arm t_dis1 t_dis2} { set $name [dict get $sequence $name] }
    set half [expr {0.5 * $vdd}]

    set enables [measure::crossings $time $en $half rise]
    if {[llength $enables] != 2} {
        error "regulation: expected two enables, found [llength $enables]"
    }
    lassign $enables first second
    if {!($first < $t_arm && $t_arm < $t_dis1 && $t_dis1 < $second && $second < $t_dis2)} {
        error "regulation: enables at $first and $second do not fit t_arm $t_arm, t_dis1 $t_dis1 and t_dis2 $t_dis2"
    }

    set starts {}
    set crossings {}
    foreach enable_at $enables end_at [list $t_arm $t_dis2] {
        lappend starts [measure::startup_time $time $vout $enable_at $band_low $end_at]
        lappend crossings [measure::first_crossing $time $vout $target rise $enable_at $end_at]
    }

    set step_at [measure::first_crossing $time $load_on 0.5 fall $t_arm $t_dis1]
    set loads [load_windows $time $hold $vdd \
        [expr {$first + [lindex $starts 0] + $settle}] $step_at $t_dis1]

    dict create enables $enables starts $starts crossings $crossings \
        step $step_at {*}$loads
}

# Whole hold periods at each load: loaded from a settled time to the load
# step, unloaded from the step to the end. The step comes on a HOLD rising
# edge, which opens the unloaded window. Returns a dict of loaded and
# unloaded, each {from to periods}.
proc regulation::load_windows {time hold vdd settled step_at end} {
    set half [expr {0.5 * $vdd}]
    set loaded [measure::hold_span $time $hold $half $settled $step_at]
    set unloaded [measure::hold_span $time $hold $half [expr {$step_at - 5e-9}] $end]
    dict create loaded $loaded unloaded $unloaded
}

# Windows of the band bench: one enable, the load step after t_arm (a dict
# of t_arm) and the unloaded window to the end of the run. Returns the
# same dict as windows, with one enable.
proc regulation::band_windows {time vout hold en load_on vdd sequence} {
    variable band_low
    variable target
    variable settle
    set t_arm [dict get $sequence t_arm]
    set half [expr {0.5 * $vdd}]
    set end [lindex $time end]

    set enables [measure::crossings $time $en $half rise]
    if {[llength $enables] != 1} {
        error "regulation: expected one enable, found [llength $enables]"
    }
    set disables [measure::crossings $time $en $half fall]
    if {[llength $disables] > 0} {
        error "regulation: EN falls at [lindex $disables 0], so the unloaded window has no end of its own"
    }
    set enable [lindex $enables 0]
    if {!($enable < $t_arm && $t_arm < $end)} {
        error "regulation: the enable at $enable and the end at $end do not fit t_arm $t_arm"
    }

    set start [measure::startup_time $time $vout $enable $band_low $t_arm]
    set crossing [measure::first_crossing $time $vout $target rise $enable $t_arm]
    set step_at [measure::first_crossing $time $load_on 0.5 fall $t_arm $end]
    set loads [load_windows $time $hold $vdd [expr {$enable + $start + $settle}] $step_at $end]

    dict create enables $enables starts [list $start] crossings [list $crossing] \
        step $step_at {*}$loads
}

# Enables of the re-enable bench after the first, each with its off time,
# the output at the enable, its band entry and the end of its window at
# the next disable or the end of the run. An output already in the band
# at the enable enters it there. Every enable but the first must follow a
# disable, and its window must run at least span past the band entry.
# Returns a list of dicts with off, at, level, entry and end.
proc regulation::reenables {time vout en vdd span} {
    variable band_low
    set half [expr {0.5 * $vdd}]
    set rises [measure::crossings $time $en $half rise]
    set falls [measure::crossings $time $en $half fall]
    if {[llength $rises] < 2} {
        error "regulation: expected an enable after a disable, found [llength $rises] enables"
    }
    if {[llength $falls] != [llength $rises] - 1} {
        error "regulation: [llength $rises] enables and [llength $falls] disables, expected one disable fewer"
    }

    set result {}
    set ends [concat [lrange $falls 1 end] [list [lindex $time end]]]
    foreach fall $falls rise [lrange $rises 1 end] end $ends {
        if {!($fall < $rise && $rise < $end)} {
            error "regulation: the enable at $rise does not follow the disable at $fall"
        }
        set level [measure::value_at $time $vout $rise]
        if {$level >= $band_low} {
            set entry $rise
        } else {
            set entry [measure::first_crossing $time $vout $band_low rise $rise $end]
        }
        if {$end - $entry < $span} {
            error "regulation: the enable at $rise holds [format %.3g [expr {($end - $entry) * 1e6}]] us after its band entry, less than [format %.3g [expr {$span * 1e6}]] us"
        }
        lappend result [dict create off [expr {$rise - $fall}] at $rise \
            level $level entry $entry end $end]
    }
    return $result
}

# Output mean and ripple over each load window, as {name value format}
# triples in the order printed: each figure under its own name and under
# the name shared by both loads.
proc regulation::window_figures {time vout windows} {
    set result {}
    foreach {label key} {50ua loaded 0ua unloaded} {
        lassign [dict get $windows $key] from to count
        set mean [measure::average $time $vout $from $to]
        set ripple [expr {[measure::peak_to_peak $time $vout $from $to] * 1e3}]
        lappend result vout_mean $mean %.4g ripple_mv $ripple %.4g \
            vout_mean_$label $mean %.4g ripple_${label}_mv $ripple %.4g \
            hold_periods_$label $count %d
    }
    return $result
}

# ----------------------------------------------------------------------------
# Tester codes
# ----------------------------------------------------------------------------

# Pairs each shift request with the last enable before it and that
# enable's first crossing. Returns {shift enable crossing} a read, and
# fails unless every enable is read exactly once.
proc regulation::pair_reads {shifts enables crossings} {
    if {[llength $shifts] != [llength $enables]} {
        error "regulation: [llength $shifts] shift requests for [llength $enables] enables"
    }
    set pairs {}
    set used {}
    foreach shift $shifts {
        set index -1
        foreach enable $enables {
            if {$enable < $shift} { incr index }
        }
        if {$index < 0} {
            error "regulation: the shift request at $shift precedes every enable"
        }
        if {$index in $used} {
            error "regulation: two shift requests follow the enable at [lindex $enables $index]"
        }
        lappend used $index
        lappend pairs [list $shift [lindex $enables $index] [lindex $crossings $index]]
    }
    return $pairs
}

# Code and its error for every read. The pin driver swings TM_SDO to VDD,
# so it is read against VDD. Returns {code error} a read.
proc regulation::codes {time tm_sdo clk tm_shift vdd enables crossings period} {
    set shifts [measure::crossings $time $tm_shift [expr {0.5 * $vdd}] rise]
    set result {}
    set pairs [pair_reads $shifts $enables $crossings]
    foreach pair $pairs next [lrange $shifts 1 end] {
        lassign $pair shift enable crossing
        set to [expr {$next eq "" ? [lindex $time end] : $next}]
        set code [measure::read_code $time $tm_sdo $clk $tm_shift $vdd \
            [expr {$shift - 1e-9}] $to]
        lappend result [list $code [measure::code_error $code $enable $crossing $period]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

# Analysis time that "rusage time" prints in the run log, in minutes
proc regulation::cpu_minutes {log} {
    if {![regexp {Total analysis time \(seconds\) = ([^\s]+)} $log -> seconds]} {
        error "regulation: the run log holds no analysis time"
    }
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "regulation: the analysis time '$seconds' is no positive number"
    }
    return [expr {$seconds / 60.0}]
}

# The same from run.log in a run folder
proc regulation::run_cpu_minutes {dir} {
    set path [file join $dir run.log]
    if {![file exists $path]} {
        error "regulation: run log $path is missing"
    }
    set fh [open $path]
    set log [read $fh]
    close $fh
    return [cpu_minutes $log]
}
