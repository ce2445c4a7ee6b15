# CURRENT MIRROR
namespace eval baglet {
    variable mirror_gap 0.5      ;# diffusion to diffusion between units, um
    variable mirror_bus 0.5      ;# metal2 output bus width, um
    variable mirror_rail 0.6     ;# vss rail width, um
    variable mos_margin 0.3      ;# hv diffusion to the cell's edge, um
}

# A row of single-finger sg13_hv_nmos units, reference units R and output
# units O spread through the row for a common centroid, with DUMMIES units
# at each end. Gates and reference drains share a metal1 bus over the row,
# output drains a metal2 bus across its middle, and sources a vss rail below.
# A dummy has its gate contact at the bottom, so that gate, drain and
# source all run straight down into the rail.
proc baglet::mirror {name args} {
    variable mirror_gap
    variable mirror_bus
    variable mirror_rail
    variable mos_margin

    check_kit mirror
    set defaults {-dev {} -ratio {} -dummies 1 -w 20 -l 1}
    set settings [options mirror $defaults $args]
    device mirror [dict get $settings -dev] sg13_hv_nmos
    lassign [ratio mirror [dict get $settings -ratio]] references outputs
    set dummies [integer mirror -dummies [dict get $settings -dummies] 0 4]
    set width [size mirror -w [dict get $settings -w] 0.5 50]
    set length [size mirror -l [dict get $settings -l] 0.45 20]
    new_name mirror $name
    foreach part {unit dummy} {
        if {[cellname list exists ${name}_$part] ne "0"} {
            fail "mirror: cell ${name}_$part already exists in this session"
        }
    }

    set active [mos_unit ${name}_unit $width $length top]
    if {$dummies > 0} {
        set dummy [mos_unit ${name}_dummy $width $length bottom]
    }
    new_cell $name

    # ROW
    lassign [dict get $active diffusion] d_left d_bottom d_right d_top
    set pitch [expr {$d_right - $d_left + $mirror_gap}]
    set sides [concat [lrepeat $dummies D] [mirror_pattern $references $outputs] [lrepeat $dummies D]]
    set origins {}
    for {set index 0} {$index < [llength $sides]} {incr index} {
        set x [expr {$index * $pitch}]
        lappend origins $x
        if {[lindex $sides $index] eq "D"} {
            place [dict get $dummy cell] $x 0
        } else {
            place [dict get $active cell] $x 0
        }
    }

    # HEIGHTS
    # The dummy's diffusion sits a little higher than the active one's,
    # because its gate contact is at the other end.
    lassign [dict get $active left] - strip_bottom - strip_top
    lassign [dict get $active pad] - pad_bottom - pad_top
    set bus_bottom $pad_bottom
    set bus_top [expr {max($pad_top, $pad_bottom + 0.3)}]
    set out_middle [expr {($strip_bottom + $strip_top) / 2.0}]
    set out_bottom [expr {$out_middle - $mirror_bus / 2.0}]
    set out_top [expr {$out_middle + $mirror_bus / 2.0}]
    set rail_top [expr {$d_bottom - 0.6}]
    if {$dummies > 0} {
        lassign [dict get $dummy pad] - dummy_pad_bottom - -
        set rail_top [expr {min($rail_top, $dummy_pad_bottom - 0.3)}]
    }
    set rail_bottom [expr {$rail_top - $mirror_rail}]

    # UNITS
    foreach x $origins side $sides {
        if {$side eq "D"} {
            lassign [dict get $dummy left] l0 - - -
            lassign [dict get $dummy right] - d0 r1 -
            rect m1 [expr {$x + $l0}] $rail_top [expr {$x + $r1}] $d0
            continue
        }
        lassign [dict get $active left] l0 - l1 -
        lassign [dict get $active right] r0 - r1 -
        rect m1 [expr {$x + $r0}] $rail_top [expr {$x + $r1}] $strip_bottom
        if {$side eq "R"} {
            rect m1 [expr {$x + $l0}] $strip_top [expr {$x + $l1}] $bus_top
        } else {
            rect via1 [expr {$x + $l0}] $out_bottom [expr {$x + $l1}] $out_top
        }
    }

    # BUSES AND PORTS
    set first [lsearch -not -exact $sides D]
    set last [expr {[llength $sides] - 1 - [lsearch -not -exact [lreverse $sides] D]}]
    set bus_left [expr {[lindex $origins $first] + $d_left}]
    set bus_right [expr {[lindex $origins $last] + $d_right}]
    rect m1 $bus_left $bus_bottom $bus_right $bus_top
    pin ref m1 $bus_left $bus_bottom [expr {$bus_left + 0.5}] $bus_top
    rect m2 $bus_left $out_bottom $bus_right $out_top
    pin out m2 $bus_left $out_bottom [expr {$bus_left + 0.5}] $out_top

    # The rail runs past the outer units by the margin that keeps the ring
    # clear of the thick-oxide marker, which the GDS writer grows round
    # every hv diffusion (TGO.b).
    select top cell
    lassign [box values] left - right -
    set left [expr {min($left, [lindex $origins 0] + $d_left - $mos_margin)}]
    set right [expr {max($right, [lindex $origins end] + $d_right + $mos_margin)}]
    rect m1 $left $rail_bottom $right $rail_top
    pin vss m1 $left $rail_bottom [expr {$left + 0.6}] $rail_top
    select clear
    return $name
}

# Reference and output unit counts from a ratio "A:B".
proc baglet::ratio {command value} {
    if {![regexp {^([0-9]+):([0-9]+)$} $value -> references outputs]} {
        fail "$command: -ratio must be two counts such as 1:4, got \"$value\""
    }
    set references [integer $command "-ratio reference" $references 1 16]
    set outputs [integer $command "-ratio output" $outputs 1 32]
    return [list $references $outputs]
}

# Reference units placed evenly through the row, so that both kinds keep
# their centroid at the middle wherever the counts allow it (1:4 gives
# OORO O, 2:4 gives OROORO).
proc baglet::mirror_pattern {references outputs} {
    set total [expr {$references + $outputs}]
    set row [lrepeat $total O]
    for {set index 0} {$index < $references} {incr index} {
        set slot [expr {int(floor(($index + 0.5) * $total / double($references)))}]
        lset row $slot R
    }
    return $row
}
