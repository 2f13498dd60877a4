# ----------------------------------------------------------------------------
# post.tcl  shared frame of the testbench post scripts
# ----------------------------------------------------------------------------

set post_here [file dirname [info script]]
source [file join $post_here measure.tcl]
source [file join $post_here regulation.tcl]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# Stress figures of the run, with any extra class arguments of stress_post
proc device_stress {args} {
    set script [file join $::post_here stress_post.tcl]
    if {[catch {
        exec [info nameofexecutable] $script {*}$args >@ stdout 2>@ stderr
    }]} {
        fail "device stress failed"
    }
}

# Stress figures, then the analysis time that the deck's "rusage time"
# printed in the run log
proc stress_and_cpu {} {
    device_stress
    if {[catch {
        figure cpu_min [regulation::run_cpu_minutes $::dir]
    } message]} {
        fail $message
    }
}
