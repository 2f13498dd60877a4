# ----------------------------------------------------------------------------
# sheet.tcl  minimal writer of xschem schematics
# ----------------------------------------------------------------------------
# Devices carry labelled pins and no wires, so a sheet is a list of lines.

namespace eval sheet {
    variable lines {}
    variable label 0
    variable fets  0
    variable x     0
    variable y     0
}

# Pin offsets from a FET symbol's origin, in the order they are labelled
set sheet::pins(n) {D {20 -30} G {-20 0} S {20 30} B {20 0}}
set sheet::pins(p) {S {20 -30} G {-20 0} D {20 30} B {20 0}}

set sheet::fet_attributes {L=%s
W=%s
nf=%s
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=%s
spiceprefix=X
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Overrides of name=value words on the command line. An integer default
# takes only integers, and a real default keeps a decimal point.
proc sheet::parameters {defaults words} {
    foreach word $words {
        if {![regexp {^([A-Za-z_0-9]+)=(.+)$} $word -> name value]} {
            error "sheet: '$word' is not name=value"
        }
        if {![dict exists $defaults $name]} {
            error "sheet: no parameter $name"
        }
        if {[string is integer -strict [dict get $defaults $name]]} {
            if {![string is integer -strict $value]} {
                error "sheet: $name takes an integer, not $value"
            }
        } else {
            if {![string is double -strict $value]} {
                error "sheet: $name takes a number, not $value"
            }
            set value [expr {double($value)}]
        }
        dict set defaults $name $value
    }
    return $defaults
}

# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

proc sheet::label {x y net {flip 0}} {
    variable lines
    variable label
    incr label
    lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l$label sig_type=std_logic lab=$net}"
}

proc sheet::text {string x y {size 0.2}} {
    variable lines
    set string [string map {\{ {} \} {}} $string]
    lappend lines "T {$string} $x $y 0 0 $size $size {}"
}

proc sheet::pin {kind net x y} {
    variable lines
    variable label
    incr label
    lappend lines "C {$kind.sym} $x $y 0 0 {name=p$label lab=$net}"
}

# Options: -nf, -note, -x, -y, -hv
proc sheet::fet {name kind drain gate source bulk width length args} {
    variable lines
    variable pins
    variable fet_attributes
    set options [dict merge [list -nf 1 -note {} -x $::sheet::x -y $::sheet::y -hv 0] $args]
    set x [dict get $options -x]
    set y [dict get $options -y]
    set oxide [expr {[dict get $options -hv] ? "g5v0d10v5" : "01v8"}]
    set model ${kind}fet_$oxide
    set attributes [format $fet_attributes $length $width [dict get $options -nf] $model]
    lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name\n$attributes}"

    set nets [dict create D $drain G $gate S $source B $bulk]
    foreach {pin offset} $pins($kind) {
        lassign $offset dx dy
        label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin] [expr {$pin eq "G" ? 0 : 1}]
    }
    if {[dict get $options -note] ne ""} {
        text [dict get $options -note] [expr {$x - 20}] [expr {$y + 45}] 0.15
    }
}

# Options: -value for a wire load, -mim {W L} for a MIM capacitor, -note,
# -x, -y
proc sheet::cap {name plus minus args} {
    variable lines
    set options [dict merge [list -value {} -mim {} -note {} -x $::sheet::x -y $::sheet::y] $args]
    set x [dict get $options -x]
    set y [dict get $options -y]
    if {[dict get $options -mim] ne ""} {
        lassign [dict get $options -mim] w l
        lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
    } else {
        lappend lines "C {capa.sym} $x $y 0 0 {name=$name m=1 value=[dict get $options -value] footprint=1206 device=\"wire load\"}"
    }
    label $x [expr {$y - 30}] $plus 1
    label $x [expr {$y + 30}] $minus 1
    if {[dict get $options -note] ne ""} {
        text [dict get $options -note] [expr {$x - 20}] [expr {$y + 45}] 0.15
    }
}

proc sheet::render {} {
    variable lines
    set head "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    return "$head[join $lines \n]\n"
}

proc sheet::write {path} {
    if {$path eq ""} {
        error "usage: tclsh GENERATOR OUTPUT.sch \[name=value ...\]"
    }
    set fh [open $path w]
    fconfigure $fh -translation lf
    puts -nonewline $fh [render]
    close $fh
}

proc sheet::rule {y} {
    text [string repeat - 60] 0 $y 0.5
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc sheet::place {x y} {
    set ::sheet::x $x
    set ::sheet::y $y
}

proc sheet::step {{dx 110}} {
    incr ::sheet::x $dx
}

proc sheet::group {title x y} {
    text $title [expr {$x - 30}] [expr {$y - 120}] 0.3
    place $x $y
}

# ----------------------------------------------------------------------------
# Static CMOS gates
# ----------------------------------------------------------------------------
# A logic style is a dict of vdd, vss, lp (thin PMOS length) and hv. Gates
# are laid out left to right and share the sheet's FET numbering, so a
# thick and a thin style can fill one sheet.

proc sheet::logic {vdd {hv 0} {vss VSS} {lp 0.25}} {
    dict create vdd $vdd vss $vss lp $lp hv $hv
}

# Options: -note, -dy, -nf
proc sheet::gate_fet {style kind drain gate source width {length {}} args} {
    variable fets
    set options [dict merge {-note {} -dy 0 -nf 1} $args]
    set bulk [dict get $style [expr {$kind eq "n" ? "vss" : "vdd"}]]
    if {$length eq ""} {
        if {[dict get $style hv]} {
            set length 0.5
        } elseif {$kind eq "n"} {
            set length 0.15
        } else {
            set length [dict get $style lp]
        }
    }
    incr fets
    fet M$fets $kind $drain $gate $source $bulk $width $length \
        -nf [dict get $options -nf] -note [dict get $options -note] \
        -y [expr {$::sheet::y + [dict get $options -dy]}] -hv [dict get $style hv]
}

# Options: -wn, -wp, -ln, -lp, -note, -nfn, -nfp
proc sheet::inv {style in out args} {
    set options [dict merge {-wn 0.42 -wp 0.84 -ln {} -lp {} -note {} -nfn 1 -nfp 1} $args]
    set vdd [dict get $style vdd]
    set vss [dict get $style vss]
    gate_fet $style p $out $in $vdd [dict get $options -wp] [dict get $options -lp] \
        -note [dict get $options -note] -dy -80 -nf [dict get $options -nfp]
    gate_fet $style n $out $in $vss [dict get $options -wn] [dict get $options -ln] -dy 60 \
        -nf [dict get $options -nfn]
    step
}

# Options: -wn, -wp, -ln, -lp, -note, -tag
proc sheet::nand {style ins out args} {
    set options [dict merge {-wn 0.84 -wp 0.84 -ln {} -lp {} -note {} -tag n} $args]
    set vdd [dict get $style vdd]
    set vss [dict get $style vss]
    set index 0
    foreach in $ins {
        set note [expr {$index == 0 ? [dict get $options -note] : ""}]
        gate_fet $style p $out $in $vdd [dict get $options -wp] [dict get $options -lp] \
            -note $note -dy -80
        step 60
        incr index
    }
    incr ::sheet::x [expr {-60 * [llength $ins]}]

    set stack [list $out]
    for {set i 1} {$i < [llength $ins]} {incr i} {
        lappend stack ${out}_[dict get $options -tag]$i
    }
    lappend stack $vss
    set index 0
    foreach in $ins {
        gate_fet $style n [lindex $stack $index] $in [lindex $stack $index+1] \
            [dict get $options -wn] [dict get $options -ln] -dy 60
        step 60
        incr index
    }
    step 50
}

# Options: -wn, -wp, -ln, -lp, -note, -tag, -wps (one PMOS width an input)
proc sheet::nor {style ins out args} {
    set options [dict merge {-wn 0.42 -wp 1.68 -ln {} -lp {} -note {} -tag p -wps {}} $args]
    set vdd [dict get $style vdd]
    set vss [dict get $style vss]
    set stack [list $vdd]
    for {set i 1} {$i < [llength $ins]} {incr i} {
        lappend stack ${out}_[dict get $options -tag]$i
    }
    lappend stack $out
    set index 0
    foreach in $ins {
        set width [dict get $options -wp]
        if {[dict get $options -wps] ne ""} {
            set width [lindex [dict get $options -wps] $index]
        }
        set note [expr {$index == 0 ? [dict get $options -note] : ""}]
        gate_fet $style p [lindex $stack $index+1] $in [lindex $stack $index] \
            $width [dict get $options -lp] -note $note -dy -80
        step 60
        incr index
    }
    incr ::sheet::x [expr {-60 * [llength $ins]}]

    foreach in $ins {
        gate_fet $style n $out $in $vss [dict get $options -wn] [dict get $options -ln] -dy 60
        step 60
    }
    step 50
}
