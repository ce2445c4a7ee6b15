# TRIM DAC
namespace eval baglet {
    variable trim_gap 0.3          ;# diffusion to diffusion between units, um
    variable trim_switch_w 0.5     ;# switch width per unit current, um
    variable trim_switch_l 0.45    ;# switch length, um
    variable trim_switch_pitch 1.8 ;# between switch centres, um
    variable trim_track 0.4        ;# metal2 track width, um
    variable trim_track_pitch 0.8  ;# metal2 track pitch, um
    variable trim_rail 0.6         ;# vss rail width, um
}

# 2^bits - 1 unit current sources and two diode-connected reference units in
# one row of sg13_hv_nmos fingers. Bit 0 is the middle unit, and every other
# bit and the reference take pairs placed symmetrically about it, so each
# keeps its centroid at the middle. The gates form one poly sheet, tied to
# the reference drains. Drains rise to one metal2 track per bit, and each
# bit's switch pair, sized with its weight, steers it into outa (bit high)
# or outb (complement high).
proc baglet::trimdac {name args} {
    variable trim_gap
    variable trim_switch_w
    variable trim_switch_l
    variable trim_switch_pitch
    variable trim_track
    variable trim_track_pitch
    variable trim_rail
    variable mos_margin

    check_kit trimdac
    set defaults {-bits {} -dev {} -dummies 1 -w 2 -l 10}
    set settings [options trimdac $defaults $args]
    device trimdac [dict get $settings -dev] sg13_hv_nmos
    set bits [integer trimdac -bits [dict get $settings -bits] 1 6]
    set dummies [integer trimdac -dummies [dict get $settings -dummies] 0 4]
    set width [size trimdac -w [dict get $settings -w] 1 10]
    set length [size trimdac -l [dict get $settings -l] 0.45 20]
    set band [expr {$bits * $trim_track_pitch + $trim_track}]
    if {$band > $length - 1.0} {
        fail "trimdac: $bits bits need [format %.2f $band] um of tracks over a gate of $length um"
    }
    new_name trimdac $name
    set parts [list unit]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend parts sw$bit
    }
    foreach part $parts {
        if {[cellname list exists ${name}_$part] ne "0"} {
            fail "trimdac: cell ${name}_$part already exists in this session"
        }
    }

    # KIT UNITS
    # The unit is drawn with its gate across the row and placed turned by
    # 90 degrees, so its length runs up the row. It is symmetric about its
    # origin, so the turned shapes are the drawn ones with x and y swapped.
    set drawn [mos_unit ${name}_unit $width $length none]
    set unit [dict create cell [dict get $drawn cell]]
    foreach key {diffusion poly left right} {
        lassign [dict get $drawn $key] x0 y0 x1 y1
        dict set unit $key [list $y0 $x0 $y1 $x1]
    }
    set switches {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set switch_width [expr {$trim_switch_w * (1 << $bit)}]
        lappend switches [mos_unit ${name}_sw$bit $switch_width $trim_switch_l top]
    }
    new_cell $name

    lassign [dict get $unit diffusion] d_left d_bottom d_right d_top
    lassign [dict get $unit poly] p_left p_bottom p_right p_top
    lassign [dict get $unit left] pad_left source_bottom pad_right source_top
    lassign [dict get $unit right] - drain_bottom - drain_top
    set pitch [expr {$d_right - $d_left + $trim_gap}]

    # ROW
    set roles [trim_roles $bits]
    set count [llength $roles]
    set origins {}
    for {set index 0} {$index < $count} {incr index} {
        lappend origins [expr {$index * $pitch}]
    }
    set first [lindex $origins 0]
    set last [lindex $origins end]

    # The poly sheet ends in a tab with a contact beyond each outer unit.
    # Dummies stand clear of the tab, and the dummies of one end share a
    # sheet of their own, tied to vss through a tab on the outer side.
    set tab 1.0
    set dummy_offset [expr {$p_right + $tab + 0.3 - $p_left}]
    set left_dummies {}
    set right_dummies {}
    for {set index 0} {$index < $dummies} {incr index} {
        lappend left_dummies [expr {$first - $dummy_offset - $index * $pitch}]
        lappend right_dummies [expr {$last + $dummy_offset + $index * $pitch}]
    }

    foreach x [concat $origins $left_dummies $right_dummies] {
        place [dict get $unit cell] $x 0 90
    }

    # TRACKS
    # The tracks run over the row, across every unit alike, so each unit
    # sees the same metal above its gate. The reference track is the
    # lowest, level with the sheet's contact tabs.
    set tracks [list ref]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend tracks n$bit
    }
    foreach track $tracks {
        set low [expr {-$band / 2.0 + [lsearch $tracks $track] * $trim_track_pitch}]
        set track_low($track) $low
        set track_high($track) [expr {$low + $trim_track}]
    }
    set tab_y [expr {($track_low(ref) + $track_high(ref)) / 2.0}]

    # SWITCH BLOCK
    # Each bit's pair stands to the right of the row, bit 0 first, with
    # the tops of all switches level. Drains drop to the output buses
    # below, sources reach their tracks, and gates rise on metal3 to the
    # ports at the top.
    if {$dummies > 0} {
        set row_right [expr {[lindex $right_dummies end] + $p_right + $tab + 0.6}]
    } else {
        set row_right [expr {$last + $p_right + $tab}]
    }
    set top_line [expr {$d_top - 1.0}]
    set switch_x {}
    set switch_y {}
    set switch_bottom $top_line
    for {set index 0} {$index < 2 * $bits} {incr index} {
        set switch [lindex $switches [expr {$index / 2}]]
        lassign [dict get $switch diffusion] s_left s_bottom - s_top
        lassign [dict get $switch pad] - s_pad_bottom - -
        set x [expr {$row_right + 1.0 - $s_left + $index * $trim_switch_pitch}]
        set y [expr {$top_line - $s_top}]
        lappend switch_x $x
        lappend switch_y $y
        set switch_bottom [expr {min($switch_bottom, $y + $s_bottom)}]
        set port_top [expr {$y + $s_pad_bottom + 1.9}]
    }

    # HEIGHTS
    set outa_top [expr {$switch_bottom - 0.5}]
    set outa_bottom [expr {$outa_top - $trim_track}]
    set outb_top [expr {$outa_bottom - 0.4}]
    set outb_bottom [expr {$outb_top - $trim_track}]
    set rail_top [expr {min($source_bottom - 0.5, $outb_bottom - 0.5)}]
    set rail_bottom [expr {$rail_top - $trim_rail}]

    # SOURCES
    foreach x [concat $origins $left_dummies $right_dummies] {
        rect m1 [expr {$x + $pad_left}] $rail_top [expr {$x + $pad_right}] $source_top
    }

    # POLY SHEET
    # Neighbouring units' poly may already overlap, and only a real gap is
    # filled.
    for {set index 0} {$index + 1 < $count} {incr index} {
        set x [lindex $origins $index]
        if {$pitch + $p_left > $p_right} {
            rect poly [expr {$x + $p_right}] $p_bottom [expr {$x + $pitch + $p_left}] $p_top
        }
    }
    set reach [dict create]
    foreach {x sign} [list $first -1 $last 1] {
        set edge [expr {$x + ($sign < 0 ? $p_left : $p_right)}]
        set contact [trim_tab $edge $sign $tab $tab_y]
        rect via1 [expr {$contact - 0.2}] $track_low(ref) [expr {$contact + 0.2}] $track_high(ref)
        dict lappend reach ref [expr {$contact - 0.2}] [expr {$contact + 0.2}]
    }

    # DRAINS
    foreach x $origins role $roles {
        set track [expr {$role eq "ref" ? "ref" : "n$role"}]
        rect m1 [expr {$x - 0.2}] $track_low($track) [expr {$x + 0.2}] $drain_top
        rect via1 [expr {$x - 0.2}] $track_low($track) [expr {$x + 0.2}] $track_high($track)
        dict lappend reach $track [expr {$x - 0.2}] [expr {$x + 0.2}]
    }

    # DUMMIES
    # A bar on the outer side takes the dummies' gate tab and drains down
    # to the rail.
    foreach group [list $left_dummies $right_dummies] sign {-1 1} {
        if {![llength $group]} {
            continue
        }
        for {set index 0} {$index + 1 < [llength $group]} {incr index} {
            set a [expr {min([lindex $group $index], [lindex $group $index+1])}]
            set b [expr {max([lindex $group $index], [lindex $group $index+1])}]
            if {$b - $a + $p_left > $p_right} {
                rect poly [expr {$a + $p_right}] $p_bottom [expr {$b + $p_left}] $p_top
            }
        }
        set inner [lindex $group 0]
        set outer [lindex $group end]
        set edge [expr {$outer + ($sign < 0 ? $p_left : $p_right)}]
        set contact [trim_tab $edge $sign $tab $tab_y]
        set bar_inner [expr {$contact - $sign * 0.2}]
        set bar_outer [expr {$contact + $sign * 0.4}]
        rect m1 [expr {min($bar_inner, $bar_outer)}] $rail_top [expr {max($bar_inner, $bar_outer)}] $drain_top
        set pad_edge [expr {$inner + ($sign < 0 ? $pad_right : $pad_left)}]
        rect m1 [expr {min($bar_outer, $pad_edge)}] $drain_bottom [expr {max($bar_outer, $pad_edge)}] $drain_top
    }

    # SWITCHES
    for {set index 0} {$index < 2 * $bits} {incr index} {
        set bit [expr {$index / 2}]
        set switch [lindex $switches $bit]
        set x [lindex $switch_x $index]
        set y [lindex $switch_y $index]
        place [dict get $switch cell] $x $y
        lassign [dict get $switch left] l0 l1 l2 -
        lassign [dict get $switch right] r0 r1 r2 r3
        lassign [dict get $switch pad] - g1 - -

        # Drain down to its output bus
        if {$index % 2 == 0} {
            set bus_bottom $outa_bottom
            set bus_top $outa_top
        } else {
            set bus_bottom $outb_bottom
            set bus_top $outb_top
        }
        rect m1 [expr {$x + $l0}] $bus_bottom [expr {$x + $l2}] [expr {$y + $l1}]
        rect via1 [expr {$x + $l0}] $bus_bottom [expr {$x + $l2}] $bus_top
        dict lappend reach [expr {$index % 2 == 0 ? "outa" : "outb"}] [expr {$x + $l0}] [expr {$x + $l2}]

        # Source down to its bit track, or a via where the strip crosses it
        rect m1 [expr {$x + $r0}] [expr {min($track_low(n$bit), $y + $r1)}] [expr {$x + $r2}] [expr {$y + $r3}]
        rect via1 [expr {$x + $r0}] $track_low(n$bit) [expr {$x + $r2}] $track_high(n$bit)
        dict lappend reach n$bit [expr {$x + $r0}] [expr {$x + $r2}]

        # Gate up to its port on metal3
        set gate_low [expr {$y + $g1}]
        rect m1 [expr {$x - 0.2}] $gate_low [expr {$x + 0.2}] [expr {$gate_low + 0.6}]
        rect via1 [expr {$x - 0.2}] [expr {$gate_low + 0.2}] [expr {$x + 0.2}] [expr {$gate_low + 0.6}]
        rect m2 [expr {$x - 0.2}] [expr {$gate_low + 0.2}] [expr {$x + 0.2}] [expr {$gate_low + 1.3}]
        rect via2 [expr {$x - 0.2}] [expr {$gate_low + 0.9}] [expr {$x + 0.2}] [expr {$gate_low + 1.3}]
        rect m3 [expr {$x - 0.2}] [expr {$gate_low + 0.9}] [expr {$x + 0.2}] $port_top
        set port b$bit[expr {$index % 2 == 0 ? "" : "n"}]
        pin $port m3 [expr {$x - 0.2}] [expr {$port_top - 0.5}] [expr {$x + 0.2}] $port_top
    }

    # TRACKS, BUSES AND PORTS
    set row_left [lindex [lsort -real [dict get $reach ref]] 0]
    foreach track [concat $tracks outa outb] {
        set span [lsort -real [dict get $reach $track]]
        set low [lindex $span 0]
        set high [lindex $span end]
        if {$track ni {outa outb}} {
            set low $row_left
        }
        switch -- $track {
            outa {set y0 $outa_bottom; set y1 $outa_top}
            outb {set y0 $outb_bottom; set y1 $outb_top}
            default {set y0 $track_low($track); set y1 $track_high($track)}
        }
        rect m2 $low $y0 $high $y1
        if {$track eq "ref"} {
            pin ref m2 $low $y0 [expr {$low + 0.5}] $y1
        } elseif {$track in {outa outb}} {
            pin $track m2 [expr {$high - 0.5}] $y0 $high $y1
        }
    }

    # The rail runs past the outer hv diffusions by the margin that keeps
    # the ring clear of the thick-oxide marker (TGO.b).
    set outermost [expr {$dummies > 0 ? [lindex $left_dummies end] : $first}]
    lassign [dict get [lindex $switches end] diffusion] - - s_right -
    select top cell
    lassign [box values] left - right -
    set left [expr {min($left, $outermost + $d_left - $mos_margin)}]
    set right [expr {max($right, [lindex $switch_x end] + $s_right + $mos_margin)}]
    rect m1 $left $rail_bottom $right $rail_top
    pin vss m1 $left $rail_bottom [expr {$left + 0.6}] $rail_top
    select clear
    return $name
}

# Role of every unit along the row, left to right: the bit it belongs to,
# or ref. Bit 0 is the middle, and the pair at distance d belongs to the
# bit set by the trailing zeros of d, so the largest bit takes every odd d.
proc baglet::trim_roles {bits} {
    set half [expr {1 << ($bits - 1)}]
    set roles {}
    for {set position [expr {-$half}]} {$position <= $half} {incr position} {
        set distance [expr {abs($position)}]
        if {$distance == 0} {
            lappend roles 0
            continue
        }
        set zeros 0
        while {($distance >> $zeros) % 2 == 0} {
            incr zeros
        }
        lappend roles [expr {$zeros == $bits - 1 ? "ref" : $bits - 1 - $zeros}]
    }
    return $roles
}

# A poly tab of LENGTH um leaving a sheet edge at x EDGE, on the side SIGN
# (-1 left, 1 right), with a contact and its metal1 at height Y. Returns
# the contact's centre.
proc baglet::trim_tab {edge sign length y} {
    set far [expr {$edge + $sign * $length}]
    rect poly [expr {min($edge, $far)}] [expr {$y - 0.3}] [expr {max($edge, $far)}] [expr {$y + 0.3}]
    set centre [expr {$edge + $sign * ($length - 0.45)}]
    rect pc [expr {$centre - 0.15}] [expr {$y - 0.15}] [expr {$centre + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$centre - 0.2}] [expr {$y - 0.2}] [expr {$centre + 0.2}] [expr {$y + 0.2}]
    return $centre
}
