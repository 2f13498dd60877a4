# ----------------------------------------------------------------------------
# clkgen_stress.test  tests of the clock generator bench's figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set post [file join $root scripts clkgen_stress_post.tcl]

# Runs the post script on a run folder holding one table, and returns its
# exit code and output.
proc run_post {rows} {
    set dir [makeDirectory clkgen_run]
    set fh [open [file join $dir clkgen_stress.txt] w]
    foreach row $rows { puts $fh [join $row " "] }
    close $fh
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    removeDirectory clkgen_run
    list $code $output
}

# ----------------------------------------------------------------------------
# Nothing measured
# ----------------------------------------------------------------------------

test nothing-1 {a run in which nothing switches fails, not zero counts} -body {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set row [list [format %.6e [expr {$i * 1e-8}]]]
        foreach column [lrepeat 27 0.0] { lappend row $column }
        lset row 15 1.5
        lappend rows $row
    }
    lassign [run_post $rows] code output
    list $code [string match "*LCLK never rises*" $output] [string match "*lclk_rises = 0*" $output]
} -result {1 1 0}

test nothing-2 {a missing table fails} -body {
    set dir [makeDirectory clkgen_empty]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] $post 2>@1} output]
    removeDirectory clkgen_empty
    list $code [string match "*clkgen_stress.txt is missing*" $output]
} -result {1 1}

cleanupTests
