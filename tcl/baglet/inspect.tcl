# DEVICES FROM GEOMETRY
# Extract a flattened copy of CELL with Magic and list its devices as
# {model terminals}. The list comes from the drawn shapes and their
# connectivity only, never from what the generators recorded.
proc baglet::devices {cell} {
    old_cell devices $cell
    set work [file join [build_dir] inspect $cell]
    file delete -force $work
    file mkdir $work

    set scratch ${cell}__flat
    if {[cellname list exists $scratch] ne "0"} {
        cellname delete $scratch
    }
    load $cell
    select top cell
    flatten $scratch
    load $scratch

    set here [pwd]
    cd $work
    set status [catch {
        extract do local
        extract no all
        extract do adjust
        extract all
        ext2spice lvs
        ext2spice -o $scratch.spice
    } message]
    cd $here
    load $cell
    cellname delete $scratch
    if {$status} {
        fail "devices: extraction of $cell failed: $message"
    }

    set netlist [file join $work $scratch.spice]
    if {![file exists $netlist]} {
        fail "devices: extraction of $cell wrote no netlist"
    }
    return [parse_devices $netlist]
}

proc baglet::parse_devices {path} {
    if {![file readable $path]} {
        fail "devices: no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase .subckt* $line]} {
            set inside 1
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] in {* + C c}} {
            continue
        }
        if {![regexp -nocase {^[xrq]} $line]} {
            fail "devices: unexpected line in $path: $line"
        }
        set words {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend words $word
        }
        if {[llength $words] < 3} {
            fail "devices: unparsed device line in $path: $line"
        }
        lappend devices [list [string tolower [lindex $words end]] [lrange $words 0 end-1]]
    }
    if {$inside} {
        fail "devices: $path ends inside a .subckt"
    }
    return $devices
}

# Active and dummy units of one device model, and the active units on each
# first-terminal net (a collector for npn13g2, one end for rppd). A dummy has
# every terminal that Magic connects on vss. Magic leaves the npn13G2 emitter
# unconnected, so for npn13g2 only collector, base and substrate count. A
# MOS drain and source can come out either way round, so a MOS unit is
# counted on whichever of the two is not vss.
proc baglet::unit_count {devices model} {
    set active 0
    set dummy 0
    set nets {}
    foreach device $devices {
        lassign $device name terminals
        if {$name ne $model} {
            continue
        }
        if {$model eq "npn13g2"} {
            set terminals [lreplace $terminals 2 2]
        }
        if {[lsort -unique $terminals] eq "vss"} {
            incr dummy
            continue
        }
        incr active
        set net [lindex $terminals 0]
        if {[string match sg13_*mos $model] && $net eq "vss"} {
            set net [lindex $terminals 2]
        }
        dict incr nets $net
    }
    set sorted {}
    foreach net [lsort [dict keys $nets]] {
        dict set sorted $net [dict get $nets $net]
    }
    return [dict create active $active dummy $dummy nets $sorted]
}

# Number of two-terminal devices of MODEL in series from net FROM to net TO.
# Fails where the path branches, stops or never reaches TO.
proc baglet::chain {devices model from to} {
    set pending {}
    foreach device $devices {
        lassign $device name terminals
        if {$name eq $model} {
            lappend pending [lrange $terminals 0 1]
        }
    }

    set net $from
    set count 0
    while {$net ne $to} {
        set next [lsearch -all -exact -index 0 $pending $net]
        foreach index [lsearch -all -exact -index 1 $pending $net] {
            if {$index ni $next} {
                lappend next $index
            }
        }
        if {[llength $next] != 1} {
            fail "chain: [llength $next] $model devices leave net $net on the way from $from to $to"
        }
        set index [lindex $next 0]
        lassign [lindex $pending $index] first second
        set net [expr {$first eq $net ? $second : $first}]
        set pending [lreplace $pending $index $index]
        incr count
    }
    return $count
}
