# ----------------------------------------------------------------------------
# post.tcl  shared frame of the testbench post scripts
# ----------------------------------------------------------------------------

set post_here [file dirname [info script]]
source [file join $post_here measure.tcl]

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
