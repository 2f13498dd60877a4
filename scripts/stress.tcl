# ----------------------------------------------------------------------------
# stress.tcl  device terminal stress from a simulated netlist
# ----------------------------------------------------------------------------

namespace eval stress {
    variable classes {
        lv {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
        hv {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
    }
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# Joins continuation lines, drops comments and control sections, and
# follows .include files other than the PDK's model files.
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
            if {[string match "*/libs.tech/*" $file] || [string match "*/libs.ref/*" $file]} continue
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

# Every kit MOS under the top level: {path class d g s b} with the nodes
# named as ngspice names them in the saved vectors.
proc stress::devices {path} {
    lassign [parse $path] subckts top
    set found {}
    foreach words $top {
        expand $subckts $words "" {} found 0
    }
    if {[llength $found] == 0} {
        error "stress: $path holds no MOS of a known class"
    }
    return $found
}

proc stress::class_of {model} {
    variable classes
    dict for {class models} $classes {
        if {$model in $models} { return $class }
    }
    if {[regexp {^sky130_fd_pr__[np]fet} $model]} {
        error "stress: MOS model $model has no stress class"
    }
    return ""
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
    if {$class ne ""} {
        if {[llength $local] != 4} {
            error "stress: MOS $prefix$name has [llength $local] terminals"
        }
        lappend found [list $prefix$name $class {*}$local]
        return
    }
    if {![dict exists $subckts $model]} return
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
# Measurement
# ----------------------------------------------------------------------------

proc stress::vector {node} {
    if {$node eq "0"} { return 0 }
    return "v($node)"
}

# Writes an ngspice script that loads the raw file and prints the largest
# difference over time of every node pair that some MOS sees.
proc stress::script {devices raw script_path} {
    set pairs [dict create]
    foreach device $devices {
        lassign $device name class d g s b
        foreach {x y} [list $d $g $d $s $d $b $g $s $g $b $s $b] {
            if {$x eq $y} continue
            set key [lsort [list $x $y]]
            dict set pairs $key 1
        }
    }
    set fh [open $script_path w]
    puts $fh "* node pair stress"
    puts $fh "rdummy dummy 0 1"
    puts $fh ".control"
    puts $fh "load $raw"
    set index 0
    set order {}
    foreach key [dict keys $pairs] {
        lassign $key x y
        incr index
        puts $fh "let pair = abs([vector $x]-[vector $y])"
        puts $fh "meas tran pair$index max pair"
        lappend order $key
    }
    puts $fh "quit 0"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $order
}

# Runs the script and returns a dict from each node pair to {value time}.
proc stress::run {order script_path} {
    if {[catch {exec ngspice -b $script_path 2>@1} log]} {
        error "stress: ngspice failed on $script_path\n[string range $log end-2000 end]"
    }
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^pair(\d+)\s*=\s*(\S+)\s+at=\s*(\S+)} $line -> index value at]} {
            dict set result [lindex $order $index-1] [list $value $at]
        }
    }
    if {[dict size $result] != [llength $order]} {
        error "stress: ngspice measured [dict size $result] of [llength $order] node pairs"
    }
    return $result
}

# Worst pair of each class: {value device pair time}.
proc stress::worst {devices measured class} {
    set entries {}
    foreach device $devices {
        lassign $device name kind d g s b
        if {$kind ne $class} continue
        foreach {x y label} [list $d $g dg $d $s ds $d $b db $g $s gs $g $b gb $s $b sb] {
            if {$x eq $y} continue
            lassign [dict get $measured [lsort [list $x $y]]] value at
            lappend entries [list $value $name $label $at]
        }
    }
    if {[llength $entries] == 0} {
        error "stress: no device of class $class"
    }
    return [measure::worst $entries max]
}
