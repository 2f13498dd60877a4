# ----------------------------------------------------------------------------
# stress.test  tests of the device stress figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts stress.tcl]
set cases [file join $root tests cases]

# ----------------------------------------------------------------------------
# Netlist flattening
# ----------------------------------------------------------------------------

test flatten-1 {both devices found through the include, with port nodes} -body {
    lsort [stress::devices [file join $cases stress_top.sp]]
} -result {{x1.xa.xm1 lv a x1.mid 0 0} {x1.xm2 hv a b x1.mid x1.mid}}

test flatten-2 {a missing netlist fails} -body {
    stress::devices [file join $cases no_such_netlist.sp]
} -returnCodes error -match glob -result {*no_such_netlist.sp is missing*}

test flatten-3 {an unknown MOS model fails} -setup {
    set path [makeFile "* case\nXM1 a b c d sky130_fd_pr__nfet_05v0_nvt L=0.9 W=1\n.end\n" odd_model.sp]
} -body {
    stress::devices $path
} -cleanup {
    removeFile odd_model.sp
} -returnCodes error -match glob -result {*nfet_05v0_nvt has no stress class*}

test flatten-4 {a netlist with no MOS fails} -setup {
    set path [makeFile "* case\nr1 a b 1k\n.end\n" no_mos.sp]
} -body {
    stress::devices $path
} -cleanup {
    removeFile no_mos.sp
} -returnCodes error -match glob -result {*holds no MOS*}

# ----------------------------------------------------------------------------
# Largest difference over time
# ----------------------------------------------------------------------------

set work [file join [temporaryDirectory] stress_work]
file mkdir $work
file copy -force [file join $cases stress_wave.sp] $work
set here [pwd]
cd $work
catch {exec ngspice -b stress_wave.sp 2>@1}
cd $here

test measure-1 {the largest pair difference and its time} -body {
    set devices {{m1 hv a b c 0} {m2 lv c b c c}}
    set raw [file join $work stress_wave.raw]
    set order [stress::script $devices $raw [file join $work stress.sp]]
    set measured [stress::run $order [file join $work stress.sp]]
    lassign [stress::worst $devices $measured hv] value device pair at
    lassign [stress::worst $devices $measured lv] lv_value lv_device lv_pair lv_at
    list [format %.3f $value] $device $pair [format %.2e $at] \
         [format %.3f $lv_value] $lv_pair [format %.2e $lv_at]
} -result {3.500 m1 dg 1.00e-06 2.000 dg 2.00e-06}

test measure-2 {a missing raw file fails} -body {
    set devices {{m1 hv a b c 0}}
    set order [stress::script $devices [file join $work none.raw] [file join $work stress2.sp]]
    stress::run $order [file join $work stress2.sp]
} -returnCodes error -match glob -result {*measured 0 of 6 node pairs*}

test worst-1 {the worst class device wins in either order} -body {
    set measured [dict create {a b} {2.0 1e-6} {b c} {3.0 2e-6} {a c} {1.0 3e-6}]
    set first  {{m1 hv a b b b} {m2 hv b c c c}}
    set second {{m2 hv b c c c} {m1 hv a b b b}}
    list [lindex [stress::worst $first $measured hv] 1] [lindex [stress::worst $second $measured hv] 1]
} -result {m2 m2}

file delete -force $work
cleanupTests
