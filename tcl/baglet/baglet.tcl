package require Tcl 8.6

namespace eval baglet {
    variable home [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2
    variable grid 0.005
}

# ERRORS AND ARGUMENTS
proc baglet::fail {message} {
    return -code error -errorcode BAGLET "baglet: $message"
}

# Parse "-key value" words against a dict of defaults. A default of {} marks
# an option that must be given.
proc baglet::options {command defaults words} {
    set result $defaults
    set given {}
    set index 0
    while {$index < [llength $words]} {
        set key [lindex $words $index]
        if {![dict exists $defaults $key]} {
            fail "$command: unknown option \"$key\" (expected one of [join [dict keys $defaults] {, }])"
        }
        if {$index + 1 >= [llength $words]} {
            fail "$command: option $key has no value"
        }
        dict set result $key [lindex $words [expr {$index + 1}]]
        lappend given $key
        incr index 2
    }
    dict for {key value} $defaults {
        if {$value eq {} && $key ni $given} {
            fail "$command: option $key is required"
        }
    }
    return $result
}

proc baglet::integer {command key value low high} {
    if {![string is integer -strict $value]} {
        fail "$command: $key must be an integer, got \"$value\""
    }
    if {$value < $low || $value > $high} {
        fail "$command: $key must lie in $low..$high, got $value"
    }
    return [expr {int($value)}]
}

proc baglet::number {command key value low high} {
    if {![string is double -strict $value]} {
        fail "$command: $key must be a number, got \"$value\""
    }
    if {$value < $low || $value > $high} {
        fail "$command: $key must lie in $low..$high, got $value"
    }
    return [expr {double($value)}]
}

# The device a primitive is drawn in, which must be the one it takes.
proc baglet::device {command value allowed} {
    if {$value ne $allowed} {
        fail "$command: unknown -dev \"$value\" (only $allowed)"
    }
    return $value
}

# A drawn size in um, on the 0.01 um grid that the kit's generators keep.
proc baglet::size {command key value low high} {
    set size [number $command $key $value $low $high]
    if {abs($size * 100 - round($size * 100)) > 1e-6} {
        fail "$command: $key must be a multiple of 0.01 um, got $value"
    }
    return $size
}

# A pattern is a string of A and B, one letter per unit device, with as many
# of each.
proc baglet::pattern {command value} {
    if {$value eq "" || ![regexp {^[AB]+$} $value]} {
        fail "$command: -pattern must be a string of the letters A and B, got \"$value\""
    }
    set countA [regexp -all A $value]
    set countB [regexp -all B $value]
    if {$countA != $countB} {
        fail "$command: -pattern $value is unbalanced ($countA A against $countB B)"
    }
    return $value
}

proc baglet::new_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "$command: cell name \"$name\" must start with a letter and hold only letters, digits and _"
    }
    if {[cellname list exists $name] ne "0"} {
        fail "$command: cell $name already exists in this session"
    }
    return $name
}

proc baglet::old_cell {command name} {
    if {$name eq "" || [cellname list exists $name] eq "0"} {
        fail "$command: no cell \"$name\" in this session"
    }
    return $name
}

proc baglet::check_kit {command} {
    variable kit
    set loaded [tech name]
    if {$loaded ne $kit} {
        fail "$command: the loaded kit is $loaded, and baglet draws only on $kit"
    }
}

# BUILD FOLDER
# Units from the kit's PCells and written layouts go under BAGLET_BUILD, or
# ./build when it is not set.
proc baglet::build_dir {} {
    if {[info exists ::env(BAGLET_BUILD)] && $::env(BAGLET_BUILD) ne ""} {
        set dir $::env(BAGLET_BUILD)
    } else {
        set dir [file join [pwd] build]
    }
    return [file normalize $dir]
}

# DRAWING
proc baglet::um {value} {
    variable grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc baglet::rect {type x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
}

# Paint the metal under a port label, so the label sits on drawn metal of the
# top cell, and make it a port.
proc baglet::pin {name type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    label $name c $type
    port make
}

proc baglet::place {cell x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

proc baglet::new_cell {name} {
    cellname create $name
    load $name
}

# Run a KLayout script with the kit's technology path set, passing each
# key and value with -rd.
proc baglet::klayout {script args} {
    set command [list klayout -zz -r $script]
    foreach {key value} $args {
        lappend command -rd $key=$value
    }
    set saved [expr {[info exists ::env(KLAYOUT_PATH)] ? $::env(KLAYOUT_PATH) : ""}]
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set status [catch {exec {*}$command 2>@1} output]
    set ::env(KLAYOUT_PATH) $saved
    if {$status} {
        fail "klayout $script failed: $output"
    }
    return $output
}

# WRITING
# The raw GDS goes to build/magic; the fix-up step in the Makefile adds what
# Magic leaves out and writes build/gds.
proc baglet::write {name} {
    check_kit write
    old_cell write $name
    load $name
    set dir [file join [build_dir] magic]
    file mkdir $dir
    select top cell
    gds write [file join $dir $name.gds]
    return [file join $dir $name.gds]
}

# PRIMITIVES
foreach part {units hbtpair respair mirror trimdac testcells ring inspect check models clocked trim spice} {
    source [file join $baglet::home $part.tcl]
}
unset part

package provide baglet 0.1
