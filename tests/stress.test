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
} -result {{x1.xa.xm1 lv a x1.mid 0 0 n} {x1.xm2 hv a b x1.mid x1.mid p}}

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

test flatten-5 {an instance of an undefined subcircuit fails} -setup {
    set path [makeFile "* case\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=1\nx2 a b mystery\n.end\n" undefined.sp]
} -body {
    stress::devices $path
} -cleanup {
    removeFile undefined.sp
} -returnCodes error -match glob -result {*x2 is an instance of mystery, which is neither*}

test flatten-6 {kit cells are expanded, kit passives skipped, model files not read} -setup {
    set library [file join $cases kit_cell_library.spice]
    set path [makeFile [join [list "* case" \
        ".include /nowhere/libs.tech/models.spice" \
        ".include $library" \
        "x1 d 0 0 vdd vdd q sky130_fd_sc_hd__buf_1" \
        "xc1 q 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10" \
        "xr1 q d 0 sky130_fd_pr__res_xhigh_po_1p41 L=10" ".end"] \n] kit_cell.sp]
} -body {
    set devices [stress::devices $path]
    list [llength $devices] [lsort -unique [lmap device $devices {lindex $device 1}]] \
        [lsearch -inline -index 0 $devices x1.x2]
} -cleanup {
    removeFile kit_cell.sp
} -result {4 lv {x1.x2 lv q x1.a_27_47# 0 0 n}}

test flatten-7 {a kit device of no class fails} -setup {
    set path [makeFile "* case\nx1 a b c sky130_fd_pr__special_nfet_pass\n.end\n" no_class.sp]
} -body {
    stress::devices $path
} -cleanup {
    removeFile no_class.sp
} -returnCodes error -match glob -result {*special_nfet_pass has no stress class*}

# ----------------------------------------------------------------------------
# MOS count against the ngspice listing
# ----------------------------------------------------------------------------

test count-1 {an M line that the reader misses fails the count} -body {
    set path [file join $cases stress_count.sp]
    stress::check_count [stress::devices $path] [stress::listed_mos $path]
} -cleanup {
    file delete [file join $cases stress_count_listing.sp]
} -returnCodes error -match glob -result {*ngspice lists 2 MOS, the stress figures cover 1*only by ngspice: m9*}

test count-2 {the same netlist without it passes} -setup {
    set fh [open [file join $cases stress_count.sp]]
    set text [read $fh]
    close $fh
    regsub -line {^m9 .*$} $text {} text
    set path [makeFile $text counted.sp]
} -body {
    stress::check_count [stress::devices $path] [stress::listed_mos $path]
} -cleanup {
    removeFile counted.sp
    file delete [file join [temporaryDirectory] counted_listing.sp]
} -result 1

test count-3 {a netlist that ngspice cannot read fails} -setup {
    set path [makeFile "* case\nx1 a b 0 0 sky130_fd_pr__nfet_01v8\n.end\n" unread.sp]
} -body {
    stress::listed_mos $path
} -cleanup {
    removeFile unread.sp
    file delete [file join [temporaryDirectory] unread_listing.sp]
} -returnCodes error -match glob -result {*ngspice could not list*}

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
    set measured [stress::measure_raws $devices [list [file join $work stress_wave.raw]]]
    lassign [stress::worst $devices $measured hv] value device pair at raw
    lassign [stress::worst $devices $measured lv] lv_value lv_device lv_pair lv_at
    list [format %.3f $value] $device $pair [format %.2e $at] $raw \
         [format %.3f $lv_value] $lv_pair [format %.2e $lv_at]
} -result {3.500 m1 dg 1.00e-06 stress_wave.raw 2.000 dg 2.00e-06}

test measure-4 {both signs of a pair kept, first node minus second} -body {
    set measured [stress::measure_raws {{m1 hv a b c 0}} [list [file join $work stress_wave.raw]]]
    set result [lmap {x y} {a b c b a c} {
        lassign [stress::difference $measured $x $y] value at
        list $x$y [format %.3f $value] [format %.2e $at]
    }]
    lappend result [format %.3f [lindex [stress::difference $measured b c] 0]]
} -result {{ab 3.500 1.00e-06} {cb 2.000 2.00e-06} {ac 2.000 1.00e-06} -1.000}

test measure-2 {a missing raw file fails} -body {
    set devices {{m1 hv a b c 0}}
    set order [stress::script $devices [file join $work none.raw] [file join $work stress2.sp]]
    stress::run $order [file join $work stress2.sp]
} -returnCodes error -match glob -result {*measured 0 of 6 node pairs*}

test measure-3 {a pair that cannot be formed fails and repeats no figure} -body {
    set devices {{m1 hv a b c 0} {m2 hv a nowhere c 0}}
    set order [stress::script $devices [file join $work stress_wave.raw] [file join $work stress3.sp]]
    stress::run $order [file join $work stress3.sp]
} -returnCodes error -match glob -result {*measured 6 of 9 node pairs, not {a nowhere}, {c nowhere}, {0 nowhere}}

test worst-1 {the worst class device wins in either order} -body {
    set measured [dict create {a b} {2.0 1e-6 r -0.5 1e-6 r} {b c} {0.5 2e-6 r -3.0 2e-6 r} \
        {a c} {1.0 3e-6 r -1.0 3e-6 r}]
    set first  {{m1 hv a b b b} {m2 hv b c c c}}
    set second {{m2 hv b c c c} {m1 hv a b b b}}
    list [lindex [stress::worst $first $measured hv] 1] [lindex [stress::worst $second $measured hv] 1]
} -result {m2 m2}

# ----------------------------------------------------------------------------
# Report of a run folder
# ----------------------------------------------------------------------------

proc run_folder {name netlist} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::cases $netlist] [file join $dir run.sp]
    return $dir
}

set runs [run_folder stress_runs stress_run.sp]
set here [pwd]
cd $runs
catch {exec ngspice -b run.sp 2>@1}
cd $here
file copy [file join $runs stress.raw] [file join $runs stress2.raw] $work

test report-1 {the worst of each class over two raw files, raw files deleted} -body {
    stress::report $runs
    lsort [glob -nocomplain -directory $runs *.raw]
} -match glob -output {stress_lv_v = 2
stress_lv_worst: x1 ds at 1500 ns in stress2.raw
stress_hv_v = 4
stress_hv_worst: x2 ds at 1000 ns in stress.raw
well_forward_v = 0
well_forward_worst: x1 b-d, V(b)-V(d) of an NMOS, at * ns in stress.raw
stress_devices: 2 MOS (1 1.8 V, 1 g5v0d10v5) and 0 junction diodes as listed by ngspice, 2 junctions, 5 node pairs, 2 raw files
stress_cpu: * s
} -result {}

test report-2 {a class with no device prints no figure} -setup {
    set dir [run_folder stress_lv_only stress_count.sp]
    set fh [open [file join $dir run.sp]]
    set text [read $fh]
    close $fh
    regsub -line {^m9 .*$} $text {} text
    set fh [open [file join $dir run.sp] w]
    puts -nonewline $fh $text
    close $fh
    file copy [file join $work stress.raw] $dir
} -body {
    stress::report $dir
} -match glob -output {stress_lv_v = 1.5
stress_lv_worst: x1 ds at 1000 ns in stress.raw
stress_hv: no g5v0d10v5 device in this bench
*}

test report-3 {a run folder without raw files fails} -setup {
    set dir [run_folder stress_no_raw stress_run.sp]
} -body {
    stress::report $dir
} -returnCodes error -match glob -result {*no stress*.raw in*}

test report-4 {a garbled raw file fails} -setup {
    set dir [run_folder stress_garbled stress_run.sp]
    file copy [file join $work stress.raw] $dir
    set fh [open [file join $dir stress2.raw] w]
    puts $fh "Title: garbled\nValues:\n0 1 2"
    close $fh
} -body {
    stress::report $dir
} -returnCodes error -match glob -result {*measured 0 of 5 node pairs*}

# ----------------------------------------------------------------------------
# Junction forward bias
# ----------------------------------------------------------------------------

set wells [run_folder stress_wells stress_wells.sp]
cd $wells
catch {exec ngspice -b run.sp 2>@1}
cd $here
file copy [file join $wells stress.raw] [file join $work wells.raw]
file copy [file join $wells stress2.raw] [file join $work wells2.raw]

test wells-1 {diodes found with anode first, kit MOS apart} -body {
    set path [file join $wells run.sp]
    list [stress::junctions $path] [stress::devices $path]
} -result {{{xd1 junction p n1} {xd2 junction 0 n2}} {{x1 hv p n1 0 0 n}}}

test wells-2 {largest anode-minus-cathode voltage and its time} -body {
    set junctions [stress::junctions [file join $wells run.sp]]
    set measured [stress::measure_raws $junctions [list [file join $work wells.raw]]]
    lmap junction [stress::junction_sides $junctions] {
        lassign $junction name label p n
        lassign [stress::difference $measured $p $n] value at
        list $name $label [format %.3f $value] [format %.2e $at]
    }
} -result {{xd1 a-c 0.300 1.00e-06} {xd2 a-c 0.200 1.50e-06}}

test wells-3 {the most forward diode wins in either order} -body {
    set measured [dict create {0 n} {0.20 1e-6 r -1 0 r} {0 p} {0.25 2e-6 r -1 0 r}]
    set first  {{xa a-c 0 n} {xb a-c 0 p}}
    set second [lreverse $first]
    list [lrange [stress::worst_junction $first $measured] 0 1] \
        [lrange [stress::worst_junction $second $measured] 0 1]
} -result {{0.25 xb} {0.25 xb}}

test wells-4 {a missing raw file fails} -body {
    set junctions [stress::junctions [file join $wells run.sp]]
    set script [file join $work wells4.sp]
    set order [stress::script $junctions [file join $work none.raw] $script]
    stress::run $order $script
} -returnCodes error -match glob -result {*measured 0 of 2 node pairs*}

test wells-5 {a diode node that cannot be formed fails} -body {
    set junctions {{xd1 junction p n1} {xd9 junction p nowhere}}
    set script [file join $work wells5.sp]
    set order [stress::script $junctions [file join $work wells.raw] $script]
    stress::run $order $script
} -returnCodes error -match glob -result {*measured 1 of 2 node pairs, not {nowhere p}}

test wells-6 {the worst diode over two raw files, raw files deleted} -body {
    stress::report $wells
    lsort [glob -nocomplain -directory $wells *.raw]
} -match glob -output {stress_lv: no 1.8 V device in this bench
stress_hv_v = *
stress_hv_worst: x1 * in stress*.raw
well_forward_v = 0.5
well_forward_worst: xd2 a-c, V(a)-V(c) of a kit diode, at 1500 ns in stress2.raw
stress_devices: 1 MOS (0 1.8 V, 1 g5v0d10v5) and 2 junction diodes as listed by ngspice, 3 junctions, 4 node pairs, 2 raw files
stress_cpu: * s
} -result {}

test wells-7 {a garbled raw file fails} -setup {
    set dir [run_folder stress_wells_garbled stress_wells.sp]
    file copy [file join $work wells.raw] [file join $dir stress.raw]
    set fh [open [file join $dir stress2.raw] w]
    puts $fh "Title: garbled\nValues:\n0 1 2"
    close $fh
} -body {
    stress::report $dir
} -returnCodes error -match glob -result {*measured 0 of*}

test wells-8 {a diode that the reader misses fails the count} -setup {
    set dir [run_folder stress_wells_unread stress_wells.sp]
    set fh [open [file join $dir run.sp]]
    set text [read $fh]
    close $fh
    regsub -line {^(xd2 .*)$} $text "\\1\nd9 p 0 dstub" text
    set fh [open [file join $dir run.sp] w]
    puts -nonewline $fh $text
    close $fh
    file copy [file join $work wells.raw] [file join $dir stress.raw]
} -body {
    stress::report $dir
} -returnCodes error -match glob -result {*ngspice lists 3 diodes, the junction figure covers 2*only by ngspice: d9*}

# ----------------------------------------------------------------------------
# MOS junction forward bias
# ----------------------------------------------------------------------------

set mos [run_folder stress_mos stress_junctions.sp]
cd $mos
catch {exec ngspice -b run.sp 2>@1}
cd $here
file copy [file join $mos stress.raw] [file join $work mos.raw]
file copy [file join $mos stress2.raw] [file join $work mos_reverse.raw]
file delete [file join $mos stress.raw] [file join $mos stress2.raw]

# Copies a MOS junction case into a run folder with the given raw files.
proc mos_folder {name netlist raws} {
    set dir [run_folder $name $netlist]
    set index 0
    foreach raw $raws {
        incr index
        set target [expr {$index == 1 ? "stress.raw" : "stress$index.raw"}]
        file copy [file join $::work $raw] [file join $dir $target]
    }
    return $dir
}

test mos-1 {drain and source junctions with the p side first} -body {
    stress::junction_sides [stress::devices [file join $mos run.sp]]
} -result {{xn b-d nb nd} {xn b-s nb ns} {xp d-b pd pb} {xp s-b ps pb}}

test mos-2 {forward bias of each junction, its sign and time} -body {
    set devices [stress::devices [file join $mos run.sp]]
    set measured [stress::measure_raws $devices [list [file join $work mos.raw]]]
    lmap junction [stress::junction_sides $devices] {
        lassign $junction name label p n
        lassign [stress::difference $measured $p $n] value at
        # A constant reverse bias has no one time
        if {$value < 0} { set at - } else { set at [format %.2e $at] }
        list $name $label [format %.3f $value] $at
    }
} -result {{xn b-d 0.350 1.00e-06} {xn b-s -1.000 -} {xp d-b 0.600 1.50e-06} {xp s-b -1.000 -}}

test mos-3 {the most forward junction wins in either order, NMOS alone} -body {
    set devices [stress::devices [file join $mos run.sp]]
    set measured [stress::measure_raws $devices [list [file join $work mos.raw]]]
    set sides [stress::junction_sides $devices]
    lmap order [list $sides [lreverse $sides] [lrange $sides 0 1]] {
        lassign [stress::worst_junction $order $measured] value device label at
        list [format %.3f $value] $device $label [format %.2e $at]
    }
} -result {{0.600 xp d-b 1.50e-06} {0.600 xp d-b 1.50e-06} {0.350 xn b-d 1.00e-06}}

test mos-4 {the worst junction of a run in the netlist's order} -setup {
    set dir [mos_folder stress_mos_first stress_junctions.sp {mos.raw mos_reverse.raw}]
} -body {
    stress::report $dir
} -match glob -output {stress_lv_v = 2.1
stress_lv_worst: xp dg at 1500 ns in stress.raw
stress_hv: no g5v0d10v5 device in this bench
well_forward_v = 0.6
well_forward_worst: xp d-b, V(d)-V(b) of a PMOS, at 1500 ns in stress.raw
stress_devices: 2 MOS (2 1.8 V, 0 g5v0d10v5) and 0 junction diodes as listed by ngspice, 4 junctions, 12 node pairs, 2 raw files
stress_cpu: * s
}

test mos-5 {the worst junction of a run with the devices swapped} -setup {
    set dir [mos_folder stress_mos_swapped stress_junctions_swapped.sp {mos_reverse.raw mos.raw}]
} -body {
    stress::report $dir
} -match glob -output {*
well_forward_v = 0.6
well_forward_worst: xp d-b, V(d)-V(b) of a PMOS, at 1500 ns in stress2.raw
*}

test mos-6 {every junction reverse reads a negative figure} -setup {
    set dir [mos_folder stress_mos_reverse stress_junctions.sp mos_reverse.raw]
} -body {
    stress::report $dir
} -match glob -output {*
well_forward_v = -0.25
well_forward_worst: xn b-d, V(b)-V(d) of an NMOS, at 1000 ns in stress.raw
*}

test mos-7 {a MOS terminal missing from the raw file fails} -setup {
    set dir [mos_folder stress_mos_missing stress_junctions.sp mos.raw]
    set fh [open [file join $dir run.sp]]
    set text [read $fh]
    close $fh
    regsub -line {^(xp .*)$} $text "\\1\nxq pd pg ps nowhere sky130_fd_pr__pfet_01v8" text
    set fh [open [file join $dir run.sp] w]
    puts -nonewline $fh $text
    close $fh
} -body {
    stress::report $dir
} -returnCodes error -match glob -result {*measured 12 of 15 node pairs, not {nowhere pd}, {nowhere pg}, {nowhere ps}}

foreach name {stress_runs stress_lv_only stress_no_raw stress_garbled stress_wells
              stress_wells_garbled stress_wells_unread stress_mos stress_mos_first
              stress_mos_swapped stress_mos_reverse stress_mos_missing} {
    file delete -force [file join [temporaryDirectory] $name]
}

file delete -force $work
cleanupTests
