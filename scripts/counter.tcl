# ----------------------------------------------------------------------------
# counter.tcl  start-up counter's code and stops from its flops
# ----------------------------------------------------------------------------

namespace eval counter {
    namespace export *
}

# ----------------------------------------------------------------------------
# Code held in the flops
# ----------------------------------------------------------------------------

# Code at one time from the bit waveforms, MSB first, each read against
# half of the rail waveform. A bit between 30% and 70% of the rail is
# changing, and is an error.
proc counter::code_at {time bits rail at} {
    if {[llength $bits] == 0} {
        error "counter: no bit waveforms"
    }
    set high [measure::value_at $time $rail $at]
    if {$high <= 0} {
        error "counter: the rail is $high V at $at"
    }
    set code 0
    foreach bit $bits {
        set fraction [expr {[measure::value_at $time $bit $at] / $high}]
        if {$fraction > 0.3 && $fraction < 0.7} {
            error "counter: a bit is at [format %.2f $fraction] of the rail at $at"
        }
        set code [expr {($code << 1) | ($fraction >= 0.7)}]
    }
    return $code
}

# Waveform of a signal less half of the rail, so that its crossings of 0
# are those of the rail's mid-level.
proc counter::less_half_rail {signal rail} {
    if {[llength $signal] != [llength $rail]} {
        error "counter: [llength $signal] values against [llength $rail] of the rail"
    }
    set result {}
    foreach v $signal r $rail { lappend result [expr {$v - 0.5 * $r}] }
    return $result
}

# ----------------------------------------------------------------------------
# Stops against HOLD
# ----------------------------------------------------------------------------

# HOLD's first rise after from and the next LCLK rising edge, as
# {arrival edge}, from both waveforms less half of the rail
proc counter::hold_and_edge {time hold_mid lclk_mid from {to inf}} {
    set arrival [measure::first_crossing $time $hold_mid 0 rise $from $to]
    set edge [measure::first_crossing $time $lclk_mid 0 rise $arrival $to]
    return [list $arrival $edge]
}

# One entry a window of EN as {lead before after}: lead is the time from
# HOLD's rise through half the rail to the next LCLK rising edge, before
# the code held 1 ns ahead of that edge, and after the code 2 ns before
# EN falls, which must equal the code one period earlier. EN swings to
# vdd, HOLD and LCLK to the rail.
proc counter::stops {time en lclk hold rail bits vdd period} {
    set rises [measure::crossings $time $en [expr {0.5 * $vdd}] rise]
    set falls [measure::crossings $time $en [expr {0.5 * $vdd}] fall]
    if {[llength $rises] == 0} {
        error "counter: EN never rises"
    }
    set hold_mid [less_half_rail $hold $rail]
    set lclk_mid [less_half_rail $lclk $rail]
    set result {}
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "counter: EN rises at $rise and never falls"
        }
        lassign [hold_and_edge $time $hold_mid $lclk_mid $rise $fall] arrival edge
        set before [code_at $time $bits $rail [expr {$edge - 1e-9}]]
        set after [code_at $time $bits $rail [expr {$fall - 2e-9}]]
        set earlier [code_at $time $bits $rail [expr {$fall - 2e-9 - $period}]]
        if {$earlier != $after} {
            error "counter: the code still moves from $earlier to $after before EN falls at $fall"
        }
        lappend result [list [expr {$edge - $arrival}] $before $after]
    }
    return $result
}

proc counter::ns {seconds} {
    return "[format %.2f [expr {$seconds * 1e9}]] ns"
}

# Checks that the leads reach from at most first to at least last with no
# gap wider than gap between them, and returns {smallest largest}.
proc counter::lead_span {leads first last gap} {
    set inside {}
    foreach lead [lsort -real $leads] {
        if {$lead <= $last + $gap} { lappend inside $lead }
    }
    if {[llength $inside] == 0 || [lindex $inside 0] > $first} {
        error "counter: no HOLD arrives within [ns $first] of an LCLK edge"
    }
    if {[lindex $inside end] < $last} {
        error "counter: no HOLD arrives [ns $last] or more ahead of an LCLK edge"
    }
    foreach low [lrange $inside 0 end-1] high [lrange $inside 1 end] {
        if {$high - $low > $gap} {
            error "counter: no HOLD arrives between [ns $low] and [ns $high] ahead of an LCLK edge"
        }
    }
    return [list [lindex $inside 0] [lindex $inside end]]
}
