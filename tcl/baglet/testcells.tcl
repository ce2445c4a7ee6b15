# TEST CELLS
namespace eval baglet {
    variable test_stub 0.6       ;# metal1 stub width, um
    variable test_strap 0.4      ;# metal2 strap and emitter pin width, um
    variable test_pin 0.5        ;# port pin length, um
    variable test_rail 0.6       ;# vss rail width, um
}

# One npn13G2 of emitter count NX, with collector and base on Metal1 stubs
# up and down from their pads, the emitter labelled on its own Metal2 pad,
# and the vss rail below the unit.
proc baglet::npn {name args} {
    check_kit npn
    set settings [options npn {-nx {}} $args]
    set nx [integer npn -nx [dict get $settings -nx] 1 10]
    new_name npn $name

    set unit [npn_unit $nx]
    new_cell $name
    place [dict get $unit cell] 0 0
    npn_collector $unit 0 c
    set low [npn_base $unit 0 centre b]
    npn_emitter $unit 0 e
    npn_rail $unit $low

    select clear
    return $name
}

# Two npn13G2 of emitter count NX, the upper unit stacked on the lower one
# box to box. The lower collector rises on a Metal1 stub to a Via1 beyond
# its pad, and a Metal2 strap carries it up to the upper emitter pad, which
# gives the node x. The upper base stub sits at the right end of its pad,
# clear of the strap.
proc baglet::cascode {name args} {
    variable test_stub
    variable test_strap
    variable test_pin

    check_kit cascode
    set settings [options cascode {-nx {}} $args]
    set nx [integer cascode -nx [dict get $settings -nx] 1 10]
    new_name cascode $name

    set unit [npn_unit $nx]
    new_cell $name
    lassign [dict get $unit bbox] - box_bottom - box_top
    set height [expr {$box_top - $box_bottom}]
    place [dict get $unit cell] 0 0
    place [dict get $unit cell] 0 $height

    # UPPER UNIT
    npn_collector $unit $height c2
    npn_base $unit $height right b2

    # LOWER UNIT
    set low [npn_base $unit 0 centre b1]
    npn_emitter $unit 0 e1

    # NODE X
    lassign [lrange [dict get $unit C] 1 end] - c_bottom - c_top
    lassign [lrange [dict get $unit E] 1 end] e_left e_bottom - -
    set left $e_left
    set right [expr {$e_left + $test_strap}]
    set via_bottom [expr {$c_top + 0.45}]
    set via_top [expr {$via_bottom + $test_pin}]
    rect m1 $left $c_bottom $right $via_top
    via1_at $left $via_bottom $right $via_top
    set strap_top [expr {$height + $e_bottom + 0.3}]
    rect m2 $left $via_bottom $right $strap_top
    set middle [expr {($box_top + $height + $e_bottom) / 2.0}]
    pin x m2 $left [expr {$middle - $test_pin / 2.0}] $right [expr {$middle + $test_pin / 2.0}]

    npn_rail $unit $low
    select clear
    return $name
}

# Collector stub of the unit placed at height Y, rising from the middle of
# its pad, with the port NAME at its top end.
proc baglet::npn_collector {unit y name} {
    variable test_stub
    variable test_pin

    lassign [lrange [dict get $unit C] 1 end] c_left c_bottom c_right c_top
    set centre [expr {($c_left + $c_right) / 2.0}]
    set left [expr {$centre - $test_stub / 2.0}]
    set right [expr {$centre + $test_stub / 2.0}]
    set top [expr {$y + $c_top + 0.45 + $test_pin}]
    rect m1 $left [expr {$y + $c_bottom}] $right $top
    pin $name m1 $left [expr {$top - $test_pin}] $right $top
}

# Base stub of the unit placed at height Y, dropping from the middle or the
# right end of its pad, with the port NAME at its lower end. Returns the
# height of that end.
proc baglet::npn_base {unit y place name} {
    variable test_stub
    variable test_pin

    lassign [lrange [dict get $unit B] 1 end] b_left b_bottom b_right b_top
    if {$place eq "right"} {
        set right $b_right
    } else {
        set right [expr {($b_left + $b_right + $test_stub) / 2.0}]
    }
    set left [expr {$right - $test_stub}]
    set bottom [expr {$y + $b_bottom - 0.45 - $test_pin}]
    rect m1 $left $bottom $right [expr {$y + $b_top}]
    pin $name m1 $left $bottom $right [expr {$bottom + $test_pin}]
    return $bottom
}

# The emitter is labelled on Metal2 at the left edge of its pad, where the
# unit has no Via1 of its own.
proc baglet::npn_emitter {unit y name} {
    variable test_strap

    lassign [lrange [dict get $unit E] 1 end] e_left e_bottom - e_top
    pin $name m2 $e_left [expr {$y + $e_bottom}] [expr {$e_left + $test_strap}] [expr {$y + $e_top}]
}

# The vss rail runs under the lowest unit, across its box, and below the
# lowest stub end LOW.
proc baglet::npn_rail {unit low} {
    variable test_rail

    lassign [dict get $unit bbox] box_left box_bottom box_right -
    set rail_top [expr {min($box_bottom, $low) - 0.3}]
    set rail_bottom [expr {$rail_top - $test_rail}]
    rect m1 $box_left $rail_bottom $box_right $rail_top
    pin vss m1 $box_left $rail_bottom [expr {$box_left + $test_rail}] $rail_top
}

# One single-finger MOS from Magic's generator, gate contact at the top.
# Drain (left strip), source (right strip) and gate pad are labelled where
# they are drawn, and the vss rail runs below the diffusion, past it on
# both sides by the thick-oxide margin (TGO.b).
proc baglet::mos {name args} {
    variable test_pin
    variable test_rail
    variable mos_margin

    check_kit mos
    set settings [options mos {-dev {} -w {} -l {}} $args]
    device mos [dict get $settings -dev] sg13_hv_nmos
    set width [size mos -w [dict get $settings -w] 0.5 50]
    set length [size mos -l [dict get $settings -l] 0.45 20]
    new_name mos $name
    if {[cellname list exists ${name}_unit] ne "0"} {
        fail "mos: cell ${name}_unit already exists in this session"
    }

    set unit [mos_unit ${name}_unit $width $length top]
    new_cell $name
    place [dict get $unit cell] 0 0

    # PORTS
    lassign [dict get $unit diffusion] d_left d_bottom d_right -
    foreach port {d s} side {left right} {
        lassign [dict get $unit $side] x0 y0 x1 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        pin $port m1 $x0 [expr {$middle - $test_pin / 2.0}] $x1 [expr {$middle + $test_pin / 2.0}]
    }
    pin g m1 {*}[dict get $unit pad]

    # VSS RAIL
    set rail_top [expr {$d_bottom - 0.6}]
    set rail_bottom [expr {$rail_top - $test_rail}]
    select top cell
    lassign [box values] left - right -
    set left [expr {min($left, $d_left - $mos_margin)}]
    set right [expr {max($right, $d_right + $mos_margin)}]
    rect m1 $left $rail_bottom $right $rail_top
    pin vss m1 $left $rail_bottom [expr {$left + $test_rail}] $rail_top
    select clear
    return $name
}
