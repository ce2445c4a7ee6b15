# LAYOUT CHECK
namespace eval baglet {
    variable ptap_types {psubdiff psubdiffcont ptapdiff ptapdiffcont
        hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont}
    variable ptap_contacts {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    variable dummy_commands {hbtpair respair mirror trimdac}
    variable plain_commands {npn cascode mos}   ;# test cells, drawn without dummies
    variable other_commands {ring write}
}

# Dummies, ring and vss tie of CELL, read from the shapes of GDS and the
# command in its build SCRIPT. Returns one {check status message} per check,
# with status pass or FAIL.
proc baglet::check_cell {cell gds script} {
    set asked_status [catch {asked_dummies $cell $script} asked]

    set here [pwd]
    set status [catch {read_layout $cell $gds} layout]
    cd $here
    if {$status} {
        set reason [check_message $layout]
        return [lmap check {dummies ring vss} {list $check FAIL $reason}]
    }

    if {$asked_status} {
        set dummies [list FAIL [check_message $asked]]
    } elseif {[dict get $layout vss] eq ""} {
        set dummies [list FAIL "no vss label"]
    } elseif {$asked eq "none"} {
        set dummies [no_dummies [dict get $layout row] [file tail $script]]
    } else {
        set dummies [dummy_row [dict get $layout row] $asked [file tail $script]]
    }
    set rings [rings $layout]
    set ring [ring_check $layout $rings]
    set vss [vss_check $layout $rings]
    return [list [list dummies {*}$dummies] [list ring {*}$ring] [list vss {*}$vss]]
}

proc baglet::check_message {message} {
    regsub {^baglet: (check: )?} $message {} message
    return $message
}

# BUILD SCRIPT
# The dummy count that the build script asks for, or none for a test cell.
# Every command of the script must be one that is known here, so a script
# that cannot be read never passes.
proc baglet::asked_dummies {cell script} {
    variable dummy_commands
    variable plain_commands
    variable other_commands

    if {![file isfile $script] || ![file readable $script]} {
        fail "check: no build script $script"
    }
    set channel [open $script]
    set text [read $channel]
    close $channel

    set name [file tail $script]
    set found {}
    set command ""
    set number 0
    set first 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
        }
        append command $line \n
        if {![info complete $command] || [regexp {(^|[^\\])(\\\\)*\\\n$} $command]} {
            continue
        }
        set words [script_words $command $name $first]
        set command ""

        if {[lrange $words 0 1] eq {package require} && [lindex $words 2] eq "baglet"} {
            continue
        }
        set verb [regsub {^(::)?baglet::} [lindex $words 0] {}]
        if {$verb eq [lindex $words 0] || $verb ni [concat $dummy_commands $plain_commands $other_commands]} {
            fail "check: $name line $first is not a baglet command known to the check: [string trim [lindex [split $text \n] $first-1]]"
        }
        if {$verb in [concat $dummy_commands $plain_commands] && [lindex $words 1] eq $cell} {
            lappend found [list $first $verb [lrange $words 2 end]]
        }
    }
    if {$command ne ""} {
        fail "check: $name ends inside the command that starts on line $first"
    }

    if {[llength $found] == 0} {
        fail "check: $name has no [join $dummy_commands {, }] command for $cell"
    }
    if {[llength $found] > 1} {
        fail "check: $name has [llength $found] commands for $cell, on lines [join [lmap entry $found {lindex $entry 0}] {, }]"
    }

    lassign [lindex $found 0] line verb options
    if {[llength $options] % 2} {
        fail "check: $name line $line: $verb $cell has an option without its value"
    }
    if {$verb in $plain_commands} {
        if {[dict exists $options -dummies]} {
            fail "check: $name line $line: $verb takes no -dummies, it draws none"
        }
        return none
    }
    if {$verb eq "respair"} {
        if {[dict exists $options -dummies]} {
            fail "check: $name line $line: respair takes no -dummies, it always draws one at each end"
        }
        return 1
    }
    if {![dict exists $options -dummies]} {
        return 1
    }
    set count [dict get $options -dummies]
    if {![string is integer -strict $count] || $count < 0} {
        fail "check: $name line $line: -dummies must be a count, got \"$count\""
    }
    return [expr {int($count)}]
}

# Words of one command, without substitution. Anything beyond plain words
# (variables, brackets, several commands on a line) is refused.
proc baglet::script_words {command name line} {
    set flat [string map [list \\\n " "] $command]
    if {[regexp {[$\[;]} $flat] || ![string is list $flat]} {
        fail "check: $name line $line cannot be read by the check: [string trim $flat]"
    }
    return [lrange $flat 0 end]
}

# READING THE LAYOUT
# Read GDS into this session, flatten the cell, replace every label with a
# probe label of its own, label every ptap shape, and extract. Two probes
# then share a net exactly when their shapes are connected, whatever the
# labels said. Every cell read is deleted again afterwards.
proc baglet::read_layout {cell gds} {
    if {![file isfile $gds]} {
        fail "check: no layout $gds"
    }
    gds_intact $gds
    set before [lsort [cellname list allcells]]
    if {$before ne "(UNNAMED)"} {
        fail "check: run in a fresh Magic, because this session already holds [join $before {, }] and gds read would merge cells of the same name"
    }

    set work [file join [build_dir] check $cell]
    file delete -force $work
    file mkdir $work
    set scratch ${cell}__check

    set status [catch {
        gds readonly true
        gds read $gds
        if {[cellname list exists $cell] eq "0"} {
            fail "check: $gds holds no cell $cell"
        }
        load $cell
        select top cell
        flatten $scratch
        load $scratch
        cd $work
        save $scratch
        set paint [read_mag [file join $work $scratch.mag]]

        select top cell
        erase labels
        set probes [probe_labels [dict get $paint labels]]
        set ptap [ptap_parts [dict get $paint rects]]
        foreach part [dict get $ptap parts] {
            lassign [dict get $part probe] type x0 y0 x1 y1
            box ${x0}i ${y0}i ${x1}i ${y1}i
            label [dict get $part name] c $type
        }

        extract do local
        extract no all
        extract do adjust
        extract all
        read_ext [file join $work $scratch.ext]
    } extracted]
    clear_session
    if {$status} {
        return -code error $extracted
    }

    return [layout_nets $extracted $probes $ptap]
}

# Walk the records of a GDS stream from HEADER to ENDLIB. Magic reads a
# cut or garbled stream as far as it can and raises no error, so the file
# is walked first.
proc baglet::gds_intact {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set records 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$records == 0 && $type != 0} {
            fail "check: $path is not a GDS stream"
        }
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            fail "check: $path is garbled at byte $offset"
        }
        incr offset $length
        incr records
        if {$type == 4} {
            # Writers may pad the stream with zeros after ENDLIB.
            if {[string trimright [string range $data $offset end] \0] ne ""} {
                fail "check: $path has data after ENDLIB"
            }
            return $records
        }
    }
    if {$records == 0} {
        fail "check: $path is not a GDS stream"
    }
    fail "check: $path stops before ENDLIB"
}

# Magic keeps a cell that is still used by another, so the cells are
# deleted in passes until only the unnamed cell is left.
proc baglet::clear_session {} {
    load
    set left [cellname list allcells]
    while {[llength $left] > 1} {
        foreach name $left {
            if {$name ne "(UNNAMED)"} {
                catch {cellname delete $name}
            }
        }
        set now [cellname list allcells]
        if {[llength $now] == [llength $left]} {
            break
        }
        set left $now
    }
}

# Paint rectangles per type and labels of a saved cell, in internal units.
proc baglet::read_mag {path} {
    if {![file readable $path]} {
        fail "check: Magic wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set scale 2
    set section ""
    set rects {}
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        set words [split [string trim $line]]
        switch -- [lindex $words 0] {
            "" - magic - tech - timestamp - port - string {}
            magscale {
                if {[lrange $words 1 end] ne {1 2}} {
                    fail "check: $path line $number: unexpected scale $line"
                }
                set scale 1
            }
            rect {
                if {[llength $words] != 5
                        || [llength [lsearch -all -not -regexp [lrange $words 1 4] {^-?[0-9]+$}]]} {
                    fail "check: $path line $number cannot be read: $line"
                }
                if {$section ni {checkpaint properties labels end}} {
                    dict lappend rects $section [lmap value [lrange $words 1 4] {expr {$value * $scale}}]
                }
            }
            tri {
                # Triangles are left out of every wall, so they can only make
                # a ring look open, never closed.
            }
            rlabel - flabel {
                # rlabel TYPE [s] x0 y0 x1 y1 position TEXT, and flabel has
                # font, size, rotation and offsets before its text.
                set fields [lrange $words 2 end]
                if {[lindex $fields 0] eq "s"} {
                    set fields [lrange $fields 1 end]
                }
                set skip [expr {[lindex $words 0] eq "rlabel" ? 5 : 10}]
                set text [join [lrange $fields $skip end]]
                set coordinates [lrange $fields 0 3]
                if {$text eq "" || ![string is list $coordinates]
                        || [llength [lsearch -all -not -regexp $coordinates {^-?[0-9]+$}]]} {
                    fail "check: $path line $number cannot be read: $line"
                }
                lappend labels [list [lindex $words 1] {*}[lmap value $coordinates {expr {$value * $scale}}] $text]
            }
            default {
                fail "check: $path line $number cannot be read: $line"
            }
        }
    }
    if {$section ne "end"} {
        fail "check: $path stops before << end >>"
    }
    return [dict create rects $rects labels $labels]
}

# One probe label per original label on a layer that carries a net.
proc baglet::probe_labels {labels} {
    set probes {}
    set index 0
    foreach label $labels {
        lassign $label type x0 y0 x1 y1 text
        if {$type in {comment space}} {
            continue
        }
        set name check_label_$index
        incr index
        box ${x0}i ${y0}i ${x1}i ${y1}i
        label $name c $type
        dict set probes $name [list $text $x0 $y0]
    }
    return $probes
}

# Devices, nets and ports of an extracted flat cell.
proc baglet::read_ext {path} {
    variable grid

    if {![file readable $path]} {
        fail "check: extraction wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set devices {}
    set equivs {}
    set ports 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is list $line]} {
            fail "check: $path line $number cannot be read: $line"
        }
        switch -- [lindex $line 0] {
            timestamp - version - tech - style - resistclasses - parameters -
            node - substrate - cap - subcap - attr - distance - resist {}
            scale {
                if {abs([lindex $line 3] * 0.01 - $grid) > 1e-9} {
                    fail "check: $path has units of [lindex $line 3] centimicrons, not $grid um"
                }
            }
            port {
                incr ports
            }
            equiv {
                lappend equivs [lrange $line 1 2]
            }
            device {
                lappend devices [ext_device $line $path $number]
            }
            default {
                fail "check: $path line $number cannot be read: $line"
            }
        }
    }
    if {$ports} {
        fail "check: $ports labels of the cell were not replaced by probes"
    }
    return [dict create devices $devices equivs $equivs]
}

# A device line is "device CLASS MODEL x0 y0 x1 y1 parameters substrate"
# and then name, length and attributes of each terminal.
proc baglet::ext_device {line path number} {
    lassign $line - class model x y
    if {$class ni {subckt msubckt rsubckt csubckt}
            || ![string is integer -strict $x] || ![string is integer -strict $y]} {
        fail "check: $path line $number is a device the check cannot read: $line"
    }
    set rest [lrange $line 7 end]
    set size {}
    while {[llength $rest] && [string first = [lindex $rest 0]] > 0} {
        lappend size [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    if {[llength $rest] < 4 || ([llength $rest] - 1) % 3} {
        fail "check: $path line $number is a device the check cannot read: $line"
    }
    set terminals {}
    foreach {name length attributes} [lrange $rest 1 end] {
        lappend terminals $name
    }
    return [dict create model $model size [lsort $size] x $x y $y \
        substrate [lindex $rest 0] terminals $terminals]
}

# NETS
proc baglet::net_root {parents name} {
    upvar 1 $parents parent
    while {[info exists parent($name)] && $parent($name) ne $name} {
        set name $parent($name)
    }
    return $name
}

# Dummies, the pair or array, ring parts and vss nets from an extraction.
proc baglet::layout_nets {extracted probes ptap} {
    array set parent {}
    foreach pair [dict get $extracted equivs] {
        lassign $pair first second
        set first [net_root parent $first]
        set second [net_root parent $second]
        if {$first ne $second} {
            set parent($second) $first
        }
    }

    set devices [dict get $extracted devices]
    if {[llength $devices] == 0} {
        fail "check: no devices found"
    }

    set labelled {}
    foreach name [concat [dict keys $probes] [lmap part [dict get $ptap parts] {dict get $part name}]] {
        dict set labelled [net_root parent $name] 1
    }
    set vss {}
    dict for {name probe} $probes {
        lassign $probe text x y
        if {$text eq "vss"} {
            lappend vss [list [net_root parent $name] $x $y]
        }
    }
    set vss_nets [lsort -unique [lmap entry $vss {lindex $entry 0}]]

    # A node that carries no label and reaches one terminal only, such as
    # the npn13G2 emitter that Magic leaves apart, is not a connection.
    set uses {}
    foreach device $devices {
        foreach name [list [dict get $device substrate] {*}[dict get $device terminals]] {
            dict incr uses [net_root parent $name]
        }
    }
    set row {}
    set dummy_nets {}
    foreach device $devices {
        set nets {}
        foreach name [dict get $device terminals] {
            set net [net_root parent $name]
            if {[dict exists $labelled $net] || [dict get $uses $net] > 1} {
                lappend nets $net
            }
        }
        set dummy [expr {[llength $nets] > 0 && [llength $vss_nets] > 0}]
        foreach net $nets {
            if {$net ni $vss_nets} {
                set dummy 0
            }
        }
        if {$dummy} {
            lappend dummy_nets {*}[lmap net $nets {list $net [dict get $device x] [dict get $device y]}]
        }
        lappend row [list [dict get $device model] [dict get $device size] \
            [dict get $device x] [dict get $device y] $dummy]
    }

    set parts {}
    foreach part [dict get $ptap parts] {
        dict set part net [net_root parent [dict get $part name]]
        lappend parts $part
    }
    dict set ptap parts $parts
    return [dict create row $row vss $vss dummy_nets $dummy_nets ptap $ptap]
}

# DUMMIES
# ROW holds {model size x y dummy} per device. The pair or array is every
# device of the model and size that most dummies have, ordered along its
# longer spread, and it must start and end with exactly ASKED dummies.
proc baglet::dummy_row {row asked script} {
    set groups {}
    set dummies {}
    foreach device $row {
        lassign $device model size x y dummy
        set key [list $model $size]
        dict lappend groups $key $device
        if {$dummy} {
            dict incr dummies $key
        }
    }
    if {![dict size $groups]} {
        return [list FAIL "no devices found"]
    }

    set ranked {}
    dict for {key members} $groups {
        set count [expr {[dict exists $dummies $key] ? [dict get $dummies $key] : 0}]
        lappend ranked [list $count [llength $members] $key]
    }
    set ranked [lsort -integer -decreasing -index 1 $ranked]
    set best [lindex [lsort -integer -decreasing -index 0 $ranked] 0 2]
    set members [dict get $groups $best]
    set model [lindex $best 0]

    set xs [lmap device $members {lindex $device 2}]
    set ys [lmap device $members {lindex $device 3}]
    set spread_x [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set spread_y [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    if {$spread_x >= $spread_y} {
        set ordered [lsort -integer -index 2 [lsort -integer -index 3 $members]]
        set ends {left right}
    } else {
        set ordered [lsort -integer -index 3 [lsort -integer -index 2 $members]]
        set ends {bottom top}
    }
    set flags [lmap device $ordered {lindex $device 4}]

    set active [llength [lsearch -all -exact $flags 0]]
    if {$active == 0} {
        return [list FAIL "the row of [llength $flags] $model has no active device"]
    }
    set lead [lsearch -exact $flags 0]
    set trail [lsearch -exact [lreverse $flags] 0]

    set units "a row of [llength $flags] $model"
    if {$lead == $asked && $trail == $asked} {
        return [list pass "$asked at each end of $units"]
    }
    lassign $ends first last
    return [list FAIL "$lead at the $first end and $trail at the $last end of $units, $script asks for $asked"]
}

# A test cell asks for no dummies, so no device of it may be one.
proc baglet::no_dummies {row script} {
    set found [llength [lsearch -all -exact -index 4 $row 1]]
    set devices [plural [llength $row] device]
    if {$found} {
        return [list FAIL "[plural $found dummy dummies] found among $devices, $script asks for none"]
    }
    return [list pass "none asked and none found among $devices"]
}

# RING
# Ptap shapes on a grid compressed to their edges, with a free row and
# column all around, and their connected parts.
proc baglet::ptap_parts {rects} {
    variable ptap_types
    variable ptap_contacts

    set shapes {}
    foreach type $ptap_types {
        if {[dict exists $rects $type]} {
            foreach rect [dict get $rects $type] {
                lappend shapes [list $type {*}$rect]
            }
        }
    }
    if {![llength $shapes]} {
        return [dict create xs {} ys {} width 0 height 0 cells {} parts {}]
    }

    set xs {}
    set ys {}
    foreach shape $shapes {
        lassign $shape - x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set width [expr {[llength $xs] - 1}]
    set height [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set line($y) $index
        incr index
    }

    # WALLS
    set cells [lrepeat [expr {$width * $height}] ""]
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1
        for {set j $line($y0)} {$j < $line($y1)} {incr j} {
            for {set i $column($x0)} {$i < $column($x1)} {incr i} {
                set cell [expr {$j * $width + $i}]
                if {[lindex $cells $cell] eq "" || [lindex $cells $cell] in $ptap_contacts} {
                    lset cells $cell $type
                }
            }
        }
    }

    # PARTS
    set owner [lrepeat [expr {$width * $height}] -1]
    set parts {}
    set count 0
    for {set start 0} {$start < $width * $height} {incr start} {
        if {[lindex $cells $start] eq "" || [lindex $owner $start] >= 0} {
            continue
        }
        lset owner $start $count
        set members [list $start]
        set contacted 0
        set probe -1
        for {set next_member 0} {$next_member < [llength $members]} {incr next_member} {
            set cell [lindex $members $next_member]
            set type [lindex $cells $cell]
            if {$type in $ptap_contacts} {
                set contacted 1
            } elseif {$probe < 0} {
                set probe $cell
            }
            foreach next [grid_neighbours $cell $width $height] {
                if {[lindex $cells $next] ne "" && [lindex $owner $next] < 0} {
                    lset owner $next $count
                    lappend members $next
                }
            }
        }
        if {$probe < 0} {
            set probe [lindex $members 0]
        }
        set is [lmap cell $members {expr {$cell % $width}}]
        set js [lmap cell $members {expr {$cell / $width}}]
        set box [list [lindex $xs [tcl::mathfunc::min {*}$is]] [lindex $ys [tcl::mathfunc::min {*}$js]] \
            [lindex $xs [expr {[tcl::mathfunc::max {*}$is] + 1}]] [lindex $ys [expr {[tcl::mathfunc::max {*}$js] + 1}]]]
        set i [expr {$probe % $width}]
        set j [expr {$probe / $width}]
        lappend parts [dict create name check_ptap_$count members $members \
            contacted $contacted box $box \
            probe [list [lindex $cells $probe] [lindex $xs $i] [lindex $ys $j] \
                [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]]
        incr count
    }
    return [dict create xs $xs ys $ys width $width height $height cells $cells parts $parts]
}

# The four neighbours of a grid cell that lie on the grid.
proc baglet::grid_neighbours {cell width height} {
    set i [expr {$cell % $width}]
    set j [expr {$cell / $width}]
    set result {}
    foreach {di dj} {1 0 -1 0 0 1 0 -1} {
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {$ni >= 0 && $nj >= 0 && $ni < $width && $nj < $height} {
            lappend result [expr {$nj * $width + $ni}]
        }
    }
    return $result
}

# Grid cells that can be reached from outside without crossing PART.
proc baglet::outside {ptap part} {
    set width [dict get $ptap width]
    set height [dict get $ptap height]
    set wall [lrepeat [expr {$width * $height}] 0]
    foreach cell [dict get $part members] {
        lset wall $cell 1
    }
    set reached [lrepeat [expr {$width * $height}] 0]
    lset reached 0 1
    set queue {0}
    for {set position 0} {$position < [llength $queue]} {incr position} {
        set cell [lindex $queue $position]
        foreach next [grid_neighbours $cell $width $height] {
            if {![lindex $wall $next] && ![lindex $reached $next]} {
                lset reached $next 1
                lappend queue $next
            }
        }
    }
    return [list $wall $reached]
}

# Grid cell of a point, or -1 beyond the grid.
proc baglet::grid_cell {ptap x y} {
    set i [lsearch -sorted -integer -bisect [dict get $ptap xs] $x]
    set j [lsearch -sorted -integer -bisect [dict get $ptap ys] $y]
    if {$i < 0 || $j < 0 || $i >= [dict get $ptap width] || $j >= [dict get $ptap height]} {
        return -1
    }
    return [expr {$j * [dict get $ptap width] + $i}]
}

# Closed, contacted ptap parts around every device, as a list of parts and
# the reason when there is none.
proc baglet::rings {layout} {
    set ptap [dict get $layout ptap]
    set row [dict get $layout row]
    set total [llength $row]

    set candidates {}
    foreach part [dict get $ptap parts] {
        lassign [dict get $part box] x0 y0 x1 y1
        set around 1
        foreach device $row {
            lassign $device - - x y
            if {$x <= $x0 || $x >= $x1 || $y <= $y0 || $y >= $y1} {
                set around 0
                break
            }
        }
        if {$around} {
            lappend candidates $part
        }
    }
    if {![llength $candidates]} {
        return [list {} "no ptap ring around all $total devices"]
    }

    set found {}
    set reason ""
    foreach part $candidates {
        lassign [outside $ptap $part] wall reached
        set open 0
        foreach device $row {
            lassign $device - - x y
            set cell [grid_cell $ptap $x $y]
            if {$cell < 0 || [lindex $wall $cell] || [lindex $reached $cell]} {
                incr open
            }
        }
        set where [um_box [dict get $part box]]
        if {$open} {
            set reason "the ptap ring $where is open, $open of $total devices can be reached from outside"
        } elseif {![dict get $part contacted]} {
            set reason "the ptap ring $where has no contacts"
        } else {
            lappend found $part
        }
    }
    return [list $found $reason]
}

proc baglet::um_box {box} {
    variable grid
    lassign $box x0 y0 x1 y1
    return [format "(%g, %g) to (%g, %g) um" [expr {$x0 * $grid}] [expr {$y0 * $grid}] \
        [expr {$x1 * $grid}] [expr {$y1 * $grid}]]
}

proc baglet::plural {count singular {many ""}} {
    if {$many eq ""} {
        set many ${singular}s
    }
    return "$count [expr {$count == 1 ? $singular : $many}]"
}

proc baglet::um_point {x y} {
    variable grid
    return [format "(%g, %g) um" [expr {$x * $grid}] [expr {$y * $grid}]]
}

proc baglet::ring_check {layout rings} {
    lassign $rings found reason
    if {![llength $found]} {
        return [list FAIL $reason]
    }
    set total [llength [dict get $layout row]]
    return [list pass "closed ptap ring [um_box [dict get [lindex $found 0] box]] around all $total devices"]
}

# Every vss label, every ring and every dummy terminal must be on one net.
proc baglet::vss_check {layout rings} {
    set vss [dict get $layout vss]
    if {![llength $vss]} {
        return [list FAIL "no vss label"]
    }
    lassign $rings found
    if {![llength $found]} {
        return [list FAIL "no closed ptap ring to tie to vss"]
    }

    set ring_net [dict get [lindex $found 0] net]
    foreach part [lrange $found 1 end] {
        if {[dict get $part net] ne $ring_net} {
            return [list FAIL "the ptap rings [um_box [dict get $part box]] and [um_box [dict get [lindex $found 0] box]] are not connected"]
        }
    }
    foreach entry $vss {
        lassign $entry net x y
        if {$net ne $ring_net} {
            return [list FAIL "the ring is not connected to the vss label at [um_point $x $y]"]
        }
    }
    set seen {}
    foreach entry [dict get $layout dummy_nets] {
        lassign $entry net x y
        if {$net ne $ring_net} {
            return [list FAIL "the dummy at [um_point $x $y] is not on the ring's net"]
        }
        dict set seen [list $x $y] 1
    }
    return [list pass "ring, [plural [llength $vss] {vss label}] and [plural [dict size $seen] dummy dummies] on one net"]
}
