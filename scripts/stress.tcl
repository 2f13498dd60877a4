# ----------------------------------------------------------------------------
# stress.tcl  device terminal stress from a simulated netlist
# ----------------------------------------------------------------------------

namespace eval stress {
    variable classes {
        lv {
            sky130_fd_pr__nfet_01v8          sky130_fd_pr__pfet_01v8
            sky130_fd_pr__pfet_01v8_hvt      sky130_fd_pr__nfet_01v8_lvt
            sky130_fd_pr__pfet_01v8_lvt      sky130_fd_pr__special_nfet_01v8
            sky130_fd_pr__special_pfet_01v8_hvt
        }
        hv {
            sky130_fd_pr__nfet_g5v0d10v5     sky130_fd_pr__pfet_g5v0d10v5
        }
    }
    variable labels {
        lv "1.8 V"
        hv "g5v0d10v5"
    }
    # Kit devices without a MOS inside
    variable passives {
        sky130_fd_pr__cap_mim_m3_1       sky130_fd_pr__cap_mim_m3_2
        sky130_fd_pr__res_xhigh_po*      sky130_fd_pr__res_high_po*
        sky130_fd_pr__res_generic_*
    }
    # Kit junction diodes, anode first
    variable junctions {
        sky130_fd_pr__model__parasitic__diode_*
        sky130_fd_pr__diode_*
    }
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# Joins continuation lines, drops comments and control sections, and
# follows .include files. The kit's device models under libs.tech are not
# read, but its standard cell netlists under libs.ref are, since those
# cells are made of MOS.
proc stress::logical_lines {path {depth 0}} {
    if {$depth > 8} {
        error "stress: includes nested too deep at $path"
    }
    if {![file exists $path]} {
        error "stress: netlist file $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set joined {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "+*" $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set result {}
    set control 0
    set first 1
    foreach line $joined {
        set trimmed [string trim $line]
        if {$depth == 0 && $first} {
            set first 0
            continue
        }
        set lower [string tolower $trimmed]
        if {$lower eq "" || [string index $lower 0] eq "*"} continue
        if {[string match ".control*" $lower]} { set control 1; continue }
        if {[string match ".endc*" $lower]} { set control 0; continue }
        if {$control} continue
        regsub {\s;.*$} $trimmed {} trimmed
        regsub {\s\$ .*$} $trimmed {} trimmed
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $trimmed -> file]} {
            if {[string match "*/libs.tech/*" $file]} continue
            if {[file pathtype $file] ne "absolute"} {
                set file [file join [file dirname $path] $file]
            }
            lappend result {*}[logical_lines $file [expr {$depth + 1}]]
            continue
        }
        lappend result $trimmed
    }
    return $result
}

# Splits lines into subcircuit definitions and top-level instances.
proc stress::parse {path} {
    set subckts [dict create]
    set top {}
    set current ""
    foreach line [logical_lines $path] {
        set lower [string tolower $line]
        set words [regexp -all -inline {\S+} $lower]
        if {[lindex $words 0] eq ".subckt"} {
            if {$current ne ""} {
                error "stress: subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} break
                lappend ports $word
            }
            dict set subckts $current ports $ports
            dict set subckts $current body {}
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            if {$current eq ""} {
                error "stress: .ends without .subckt"
            }
            set current ""
            continue
        }
        if {[string index $lower 0] ne "x"} continue
        if {$current eq ""} {
            lappend top $words
        } else {
            dict with subckts $current { lappend body $words }
        }
    }
    if {$current ne ""} {
        error "stress: subcircuit $current is never closed"
    }
    return [list $subckts $top]
}

# Nodes and subcircuit name of an instance line.
proc stress::instance {words} {
    set last 0
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} break
        set last $i
    }
    if {$last < 2} {
        error "stress: instance line '[join $words]' has no nodes"
    }
    return [list [lindex $words 0] [lrange $words 1 $last-1] [lindex $words $last]]
}

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

# Every kit MOS and junction diode under the top level, as {path class d g
# s b polarity} and {path junction anode cathode}, with the nodes named as
# ngspice names them in the saved vectors and the polarity n or p.
proc stress::flatten {path} {
    lassign [parse $path] subckts top
    set found {}
    foreach words $top {
        expand $subckts $words "" {} found 0
    }
    return $found
}

# Every kit MOS under the top level.
proc stress::devices {path} {
    set found {}
    foreach entry [flatten $path] {
        if {[lindex $entry 1] ne "junction"} { lappend found $entry }
    }
    if {[llength $found] == 0} {
        error "stress: $path holds no MOS of a known class"
    }
    return $found
}

# Every kit junction diode under the top level.
proc stress::junctions {path} {
    set found {}
    foreach entry [flatten $path] {
        if {[lindex $entry 1] eq "junction"} { lappend found $entry }
    }
    return $found
}

# Class of a kit MOS, "junction" for a kit diode, "passive" for another kit
# device without a MOS inside, "" otherwise.
proc stress::class_of {model} {
    variable classes
    variable passives
    variable junctions
    dict for {class models} $classes {
        if {$model in $models} { return $class }
    }
    foreach pattern $junctions {
        if {[string match $pattern $model]} { return junction }
    }
    foreach pattern $passives {
        if {[string match $pattern $model]} { return passive }
    }
    if {[string match sky130_fd_pr__* $model]} {
        error "stress: kit device $model has no stress class"
    }
    return ""
}

# n or p from the kit's MOS model name.
proc stress::polarity {model} {
    if {[string match *nfet_* $model]} { return n }
    if {[string match *pfet_* $model]} { return p }
    error "stress: MOS model $model is neither nfet nor pfet"
}

proc stress::expand {subckts words prefix map foundVar depth} {
    upvar 1 $foundVar found
    if {$depth > 16} {
        error "stress: hierarchy too deep at $prefix"
    }
    lassign [instance $words] name nodes model
    set local {}
    foreach node $nodes {
        if {$node eq "0" || $node eq "gnd"} {
            lappend local 0
        } elseif {[dict exists $map $node]} {
            lappend local [dict get $map $node]
        } else {
            lappend local $prefix$node
        }
    }
    set class [class_of $model]
    if {$class eq "passive"} return
    if {$class eq "junction"} {
        if {[llength $local] != 2} {
            error "stress: diode $prefix$name has [llength $local] terminals"
        }
        lappend found [list $prefix$name junction {*}$local]
        return
    }
    if {$class ne ""} {
        if {[llength $local] != 4} {
            error "stress: MOS $prefix$name has [llength $local] terminals"
        }
        lappend found [list $prefix$name $class {*}$local [polarity $model]]
        return
    }
    if {![dict exists $subckts $model]} {
        error "stress: $prefix$name is an instance of $model, which is neither\
            defined in the netlist nor a kit device"
    }
    set ports [dict get $subckts $model ports]
    if {[llength $ports] != [llength $local]} {
        error "stress: $prefix$name gives $model [llength $local] nodes for [llength $ports] ports"
    }
    set inner {}
    foreach port $ports node $local { dict set inner $port $node }
    foreach line [dict get $subckts $model body] {
        expand $subckts $line "$prefix$name." $inner found [expr {$depth + 1}]
    }
}

# ----------------------------------------------------------------------------
# MOS count of the simulated netlist
# ----------------------------------------------------------------------------

# MOS instances in ngspice's own expanded listing of the netlist.
proc stress::listed_mos {path} {
    return [dict get [listed $path] mos]
}

# MOS and diode instances in ngspice's own expanded listing of the netlist,
# which is parsed and not simulated, as a dict with the keys mos and
# junction. Each kit MOS or diode is a subcircuit around one M or D line,
# so the instance path of that subcircuit is returned for each such line.
proc stress::listed {path} {
    if {![file exists $path]} {
        error "stress: netlist file $path is missing"
    }
    set dir [file dirname [file normalize $path]]
    set stem [file rootname [file tail $path]]
    set deck [file join $dir ${stem}_listing.sp]
    set listing [file join $dir ${stem}_listing.txt]

    # Netlist without its control section, analyses or output cards
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set kept [list [lindex $lines 0]]
    set control 0
    foreach line [lrange $lines 1 end] {
        set lower [string tolower [string trim $line]]
        if {[string match ".control*" $lower]} { set control 1; continue }
        if {[string match ".endc*" $lower]} { set control 0; continue }
        if {$control} continue
        if {[regexp {^\.(end|tran|op|dc|ac|noise|tf|sens|pz|disto|pss|meas\S*|print|plot|four|probe|save)(\s|$)} $lower]} continue
        lappend kept $line
    }
    set fh [open $deck w]
    puts $fh [join $kept \n]
    puts $fh ".control"
    puts $fh "set num_threads=1"
    puts $fh "listing e > [file tail $listing]"
    puts $fh "quit 0"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh

    file delete $listing
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} log]
    cd $here
    if {$failed || ![file exists $listing]} {
        file delete $listing
        error "stress: ngspice could not list $path\n[string range $log end-2000 end]"
    }

    set found [dict create mos {} junction {}]
    set lines 0
    set fh [open $listing]
    try {
        while {[gets $fh line] >= 0} {
            if {![regexp {^\s*\d+ : (\S+)} $line -> name]} continue
            incr lines
            set name [string tolower $name]
            set letter [string index $name 0]
            if {$letter ni {m d}} continue
            if {[string match $letter.* $name]} {
                set name [string range $name 2 end]
                set name [string range $name 0 [string last . $name]-1]
            }
            dict lappend found [expr {$letter eq "m" ? "mos" : "junction"}] $name
        }
    } finally {
        close $fh
        file delete $listing
    }
    if {$lines == 0} {
        error "stress: ngspice's listing of $path holds no instance lines"
    }
    return $found
}

# Fails unless the MOS (or diodes) found by the reader are those that
# ngspice lists.
proc stress::check_count {devices listed {noun MOS} {figures "the stress figures cover"}} {
    set names {}
    foreach device $devices { lappend names [lindex $device 0] }
    set names [lsort $names]
    set listed [lsort $listed]
    if {$names eq $listed} {
        return [llength $names]
    }
    set message "stress: ngspice lists [llength $listed] $noun, $figures [llength $names]"
    set unseen {}
    foreach name $listed {
        if {$name ni $names} { lappend unseen $name }
    }
    set extra {}
    foreach name $names {
        if {$name ni $listed} { lappend extra $name }
    }
    if {[llength $unseen] > 0} {
        append message "\n  listed only by ngspice: [lrange $unseen 0 4]"
    }
    if {[llength $extra] > 0} {
        append message "\n  found only by the reader: [lrange $extra 0 4]"
    }
    error $message
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

proc stress::vector {node} {
    if {$node eq "0"} { return 0 }
    return "v($node)"
}

# Every node pair that some MOS or kit diode sees, each sorted.
proc stress::pairs {entries} {
    set pairs [dict create]
    foreach entry $entries {
        if {[lindex $entry 1] eq "junction"} {
            set nodes [lrange $entry 2 3]
        } else {
            lassign $entry name class d g s b
            set nodes [list $d $g $d $s $d $b $g $s $g $b $s $b]
        }
        foreach {x y} $nodes {
            if {$x eq $y} continue
            dict set pairs [lsort [list $x $y]] 1
        }
    }
    return [dict keys $pairs]
}

# Writes an ngspice script that loads the raw file and prints the largest
# and the smallest signed difference over time of every node pair, the
# first node of the pair minus the second. Each pair has a vector of its
# own: a vector that cannot be formed then leaves its pair unmeasured,
# where a shared one would repeat the previous pair's figures.
proc stress::script {entries raw script_path} {
    set fh [open $script_path w]
    puts $fh "* node pair stress"
    puts $fh "rdummy dummy 0 1"
    puts $fh ".control"
    puts $fh "set num_threads=1"
    puts $fh "load $raw"
    set index 0
    set order {}
    foreach key [pairs $entries] {
        lassign $key x y
        incr index
        puts $fh "let d$index = [vector $x]-[vector $y]"
        puts $fh "meas tran high$index max d$index"
        puts $fh "meas tran low$index min d$index"
        puts $fh "unlet d$index"
        lappend order $key
    }
    puts $fh "quit 0"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $order
}

# Runs the script and returns a dict from each pair to {high time low time}.
proc stress::run {order script_path} {
    if {[catch {exec ngspice -b $script_path 2>@1} log]} {
        error "stress: ngspice failed on $script_path\n[string range $log end-2000 end]"
    }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(high|low)(\d+)\s*=\s*(\S+)\s+at=\s*(\S+)} $line -> side index value at]} {
            if {![string is double -strict $value] || ![string is double -strict $at]} {
                error "stress: ngspice printed '$line'"
            }
            dict set found $index $side [list $value $at]
        }
    }
    set result [dict create]
    set missing {}
    set index 0
    foreach key $order {
        incr index
        if {![dict exists $found $index high] || ![dict exists $found $index low]} {
            lappend missing "{$key}"
            continue
        }
        dict set result $key [concat [dict get $found $index high] [dict get $found $index low]]
    }
    if {[llength $missing] > 0} {
        error "stress: ngspice measured [dict size $result] of [llength $order] node pairs,\
            not [join [lrange $missing 0 4] {, }]"
    }
    return $result
}

# Extremes over several raw files: a dict from each pair to {high time raw
# low time raw}.
proc stress::measure_raws {entries raws} {
    set measured [dict create]
    foreach raw $raws {
        set script [file rootname $raw]_pairs.sp
        set order [script $entries $raw $script]
        set name [file tail $raw]
        dict for {key entry} [run $order $script] {
            lassign $entry high high_at low low_at
            if {![dict exists $measured $key]} {
                dict set measured $key [list $high $high_at $name $low $low_at $name]
                continue
            }
            set kept [dict get $measured $key]
            if {$high > [lindex $kept 0]} {
                set kept [lreplace $kept 0 2 $high $high_at $name]
            }
            if {$low < [lindex $kept 3]} {
                set kept [lreplace $kept 3 5 $low $low_at $name]
            }
            dict set measured $key $kept
        }
    }
    return $measured
}

# Largest V(x) - V(y) over time of a measured pair: {value time raw}.
proc stress::difference {measured x y} {
    set key [lsort [list $x $y]]
    if {![dict exists $measured $key]} {
        error "stress: node pair {$key} was not measured"
    }
    lassign [dict get $measured $key] high high_at high_raw low low_at low_raw
    if {[lindex $key 0] eq $x} {
        return [list $high $high_at $high_raw]
    }
    return [list [expr {-$low}] $low_at $low_raw]
}

# Largest |V(x) - V(y)| over time of a measured pair: {value time raw}.
proc stress::magnitude {measured x y} {
    set forward [difference $measured $x $y]
    set backward [difference $measured $y $x]
    if {[lindex $backward 0] > [lindex $forward 0]} {
        return $backward
    }
    return $forward
}

# Every junction of the MOS and kit diodes as {device sides p n}, p side
# first, so that V(p) - V(n) is its forward bias. An NMOS has its p-type
# bulk against its drain and source, a PMOS its p+ drain and source against
# its n-type bulk. A junction with both sides on one node never carries a
# bias and is left out.
proc stress::junction_sides {entries} {
    set found {}
    foreach entry $entries {
        lassign $entry name class
        if {$class eq "junction"} {
            lassign $entry name class anode cathode
            set sides [list a-c $anode $cathode]
        } else {
            lassign $entry name class d g s b polarity
            switch -- $polarity {
                n { set sides [list b-d $b $d b-s $b $s] }
                p { set sides [list d-b $d $b s-b $s $b] }
                default { error "stress: MOS $name has no polarity" }
            }
        }
        foreach {label p n} $sides {
            if {$p ne $n} { lappend found [list $name $label $p $n] }
        }
    }
    return $found
}

# Most forward-biased junction: {value device sides time raw}.
proc stress::worst_junction {sides measured} {
    if {[llength $sides] == 0} {
        error "stress: no junction measured"
    }
    set entries {}
    foreach junction $sides {
        lassign $junction name label p n
        lassign [difference $measured $p $n] value at raw
        lappend entries [list $value $name $label $at $raw]
    }
    return [measure::worst $entries max]
}

# Sign convention of a junction's sides, as in "V(d)-V(b) of a PMOS".
proc stress::convention {entries name label} {
    lassign [split $label -] p n
    set entry [lsearch -inline -index 0 $entries $name]
    switch -- [lindex $entry 1]/[lindex $entry 6] {
        junction/ { set kind "a kit diode" }
        lv/n - hv/n { set kind "an NMOS" }
        lv/p - hv/p { set kind "a PMOS" }
        default { error "stress: $name is no known device" }
    }
    return "V($p)-V($n) of $kind"
}

# Number of devices of a class.
proc stress::count {devices class} {
    set count 0
    foreach device $devices {
        if {[lindex $device 1] eq $class} { incr count }
    }
    return $count
}

# Worst pair of each class: {value device pair time raw}.
proc stress::worst {devices measured class} {
    set entries {}
    foreach device $devices {
        lassign $device name kind d g s b
        if {$kind ne $class} continue
        foreach {x y label} [list $d $g dg $d $s ds $d $b db $g $s gs $g $b gb $s $b sb] {
            if {$x eq $y} continue
            lassign [magnitude $measured $x $y] value at raw
            lappend entries [list $value $name $label $at $raw]
        }
    }
    if {[llength $entries] == 0} {
        error "stress: no device of class $class"
    }
    return [measure::worst $entries max]
}

# ----------------------------------------------------------------------------
# Report of a run folder
# ----------------------------------------------------------------------------

# Seconds of CPU of this process and of the children it has waited for.
proc stress::cpu_seconds {} {
    set fh [open /proc/self/stat]
    set stat [read $fh]
    close $fh
    set fields [split [string trim [string range $stat [string last ) $stat]+2 end]]]
    set ticks 0
    foreach index {11 12 13 14} { incr ticks [lindex $fields $index] }
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Measures run.sp against every stress*.raw in dir, prints the figures of
# each class and of each named group {name prefix ...}, and deletes the
# raw files.
proc stress::report {dir {groups {}}} {
    variable labels
    set start [cpu_seconds]
    set raws [lsort -dictionary [glob -nocomplain -directory $dir stress*.raw]]
    try {
        if {[llength $raws] == 0} {
            error "stress: no stress*.raw in $dir"
        }
        set netlist [file join $dir run.sp]
        set devices [devices $netlist]
        set junctions [junctions $netlist]
        set listed [listed $netlist]
        check_count $devices [dict get $listed mos]
        check_count $junctions [dict get $listed junction] diodes "the junction figure covers"
        set entries [concat $devices $junctions]
        set measured [measure_raws $entries $raws]

        dict for {class label} $labels {
            if {[count $devices $class] == 0} {
                puts "stress_$class: no $label device in this bench"
                continue
            }
            lassign [worst $devices $measured $class] value device pair at raw
            puts "stress_${class}_v = [format %.4g $value]"
            puts "stress_${class}_worst: $device $pair at [format %.6g [expr {$at * 1e9}]] ns in $raw"
        }

        foreach {name prefix} $groups {
            set own {}
            foreach device $devices {
                if {[string match $prefix.* [lindex $device 0]]} { lappend own $device }
            }
            if {[llength $own] == 0} {
                error "stress: no device under $prefix for $name"
            }
            dict for {class label} $labels {
                if {[count $own $class] == 0} continue
                lassign [worst $own $measured $class] value device pair at raw
                puts "stress_${class}_${name}_v = [format %.4g $value]"
                puts "stress_${class}_${name}_worst: $device $pair at [format %.6g [expr {$at * 1e9}]] ns in $raw"
            }
        }

        set sides [junction_sides $entries]
        if {[llength $sides] == 0} {
            puts "well_forward: no MOS or diode junction in this bench"
        } else {
            lassign [worst_junction $sides $measured] value device label at raw
            puts "well_forward_v = [format %.4g $value]"
            puts "well_forward_worst: $device $label, [convention $entries $device $label],\
                at [format %.6g [expr {$at * 1e9}]] ns in $raw"
        }

        puts "stress_devices: [llength $devices] MOS ([count $devices lv] 1.8 V,\
            [count $devices hv] g5v0d10v5) and [llength $junctions] junction diodes\
            as listed by ngspice, [llength $sides] junctions, [dict size $measured] node pairs,\
            [llength $raws] raw files"
        puts "stress_cpu: [format %.1f [expr {[cpu_seconds] - $start}]] s"
    } finally {
        foreach raw $raws { file delete $raw }
    }
}
