# HBT PAIR
namespace eval baglet {
    variable hbt_gap 0.0         ;# between unit boxes, um
    variable hbt_strap 0.6       ;# Metal1 stub width, um
    variable hbt_bus 0.5         ;# bus width, um
    variable hbt_pitch 1.0       ;# bus pitch, um
}

# One npn13G2 of emitter count NX per pattern letter, in a row, with DUMMIES
# units at each end. Collectors and bases leave on Metal1 stubs to Metal3
# buses over the upper and lower edges of the row, emitters rise through
# Metal3 to Metal4 buses over its middle, and every dummy has C, B and E tied
# to the vss rail below the row.
proc baglet::hbtpair {name args} {
    variable hbt_gap
    variable hbt_strap
    variable hbt_bus
    variable hbt_pitch

    check_kit hbtpair
    set settings [options hbtpair {-nx {} -pattern {} -dummies 1} $args]
    set nx [integer hbtpair -nx [dict get $settings -nx] 1 10]
    set pattern [pattern hbtpair [dict get $settings -pattern]]
    set dummies [integer hbtpair -dummies [dict get $settings -dummies] 0 4]
    new_name hbtpair $name

    set unit [npn_unit $nx]
    new_cell $name

    lassign [dict get $unit bbox] box_left box_bottom box_right box_top
    lassign [lrange [dict get $unit C] 1 end] c_left c_bottom c_right c_top
    lassign [lrange [dict get $unit B] 1 end] b_left b_bottom b_right b_top
    lassign [lrange [dict get $unit E] 1 end] e_left e_bottom e_right e_top
    set pitch [expr {$box_right - $box_left + $hbt_gap}]
    set centre [expr {($c_left + $c_right) / 2.0}]
    set strap_left [expr {$centre - $hbt_strap / 2.0}]
    set strap_right [expr {$centre + $hbt_strap / 2.0}]
    set e_middle [expr {($e_bottom + $e_top) / 2.0}]

    # ROW
    set sides [concat [lrepeat $dummies D] [split $pattern ""] [lrepeat $dummies D]]
    set origins {}
    for {set index 0} {$index < [llength $sides]} {incr index} {
        set x [expr {$index * $pitch}]
        lappend origins $x
        place [dict get $unit cell] $x 0
    }
    set row_left $box_left
    set row_right [expr {[lindex $origins end] + $box_right}]

    # BUS HEIGHTS
    set c_bus(A) [expr {$c_top + 0.45}]
    set c_bus(B) [expr {$c_top + 0.45 + $hbt_pitch}]
    set b_bus(A) [expr {$b_bottom - 0.45 - $hbt_bus}]
    set b_bus(B) [expr {$b_bottom - 0.45 - $hbt_pitch - $hbt_bus}]
    set e_bus(A) [expr {$e_middle + 0.15}]
    set e_bus(B) [expr {$e_middle - 0.15 - $hbt_bus}]
    set rail_top [expr {min($box_bottom, $b_bus(B)) - 0.3}]
    set rail_bottom [expr {$rail_top - 0.6}]

    # UNITS
    # Vias never sit on the pads, because a Via1 over the kit's base or
    # collector contacts hides them from Magic's extraction. Each pad leaves
    # on a Metal1 stub, and the vias are placed beyond the pad, where the
    # unit has no metal of its own.
    set dummy_via [list [expr {$c_top + 0.1}] [expr {$c_top + 0.7}]]
    foreach x $origins side $sides {
        set left [expr {$x + $strap_left}]
        set right [expr {$x + $strap_right}]

        if {$side eq "D"} {
            # Dummy: base straight down to the rail on Metal1, collector
            # and emitter on one Metal2 strap down to it.
            rect m1 $left $c_bottom $right [lindex $dummy_via 1]
            rect m1 $left $rail_bottom $right $b_top
            via1_at $left [lindex $dummy_via 0] $right [lindex $dummy_via 1]
            rect m2 $left $rail_bottom $right [lindex $dummy_via 1]
            via1_at $left $rail_bottom $right $rail_top
            continue
        }

        # Collector up, base down, each to its Metal3 bus.
        set c_low $c_bus($side)
        set b_low $b_bus($side)
        rect m1 $left $c_bottom $right [expr {$c_low + $hbt_bus}]
        rect m1 $left $b_low $right $b_top
        via12_at $left $c_low $right [expr {$c_low + $hbt_bus}]
        via12_at $left $b_low $right [expr {$b_low + $hbt_bus}]

        # Emitter up to its Metal4 bus.
        set low $e_bus($side)
        set high [expr {$low + $hbt_bus}]
        rect m3 [expr {$x + $e_left}] $low [expr {$x + $e_right}] $high
        rect via2 [expr {$x + $e_left + 0.1}] [expr {$low + 0.1}] [expr {$x + $e_left + 0.4}] [expr {$high - 0.1}]
        rect via3 [expr {$x + $e_right - 0.4}] [expr {$low + 0.1}] [expr {$x + $e_right - 0.1}] [expr {$high - 0.1}]
    }

    # BUSES AND PORTS
    set active {}
    foreach x $origins side $sides {
        if {$side ne "D"} {
            lappend active $x
        }
    }
    set bus_left [expr {[lindex $active 0] + $e_left}]
    set bus_right [expr {[lindex $active end] + $e_right}]
    foreach side {A B} {
        set letter [string tolower $side]
        rect m3 $bus_left $c_bus($side) $bus_right [expr {$c_bus($side) + $hbt_bus}]
        rect m3 $bus_left $b_bus($side) $bus_right [expr {$b_bus($side) + $hbt_bus}]
        rect m4 $bus_left $e_bus($side) $bus_right [expr {$e_bus($side) + $hbt_bus}]
        pin c$letter m3 $bus_left $c_bus($side) [expr {$bus_left + $hbt_bus}] [expr {$c_bus($side) + $hbt_bus}]
        pin b$letter m3 $bus_left $b_bus($side) [expr {$bus_left + $hbt_bus}] [expr {$b_bus($side) + $hbt_bus}]
        pin e$letter m4 $bus_left $e_bus($side) [expr {$bus_left + $hbt_bus}] [expr {$e_bus($side) + $hbt_bus}]
    }

    rect m1 $row_left $rail_bottom $row_right $rail_top
    pin vss m1 $row_left $rail_bottom [expr {$row_left + 0.6}] $rail_top

    select clear
    return $name
}

# A Via1 on a square inside the box given, and the same with a Via2 beside
# it, so a Metal1 strap reaches a Metal3 bus without stacked cuts.
proc baglet::via1_at {x0 y0 x1 y1} {
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc baglet::via12_at {x0 y0 x1 y1} {
    set width [expr {$x1 - $x0}]
    rect m2 $x0 $y0 [expr {$x1 + $width}] $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 + $width - 0.1}] [expr {$y1 - 0.1}]
}
