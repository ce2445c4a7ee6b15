# RESISTOR PAIR
namespace eval baglet {
    variable respair_gap 1.0          ;# poly to poly between segments, um
    variable respair_track 1.0        ;# metal2 jumper width per segment spanned, um
    variable respair_track_space 0.4  ;# between jumper tracks, um
    variable respair_pin 1.0          ;# port pin length, um
    variable respair_rail 1.0         ;# vss rail width, um
}

# A row of rppd segments, one per pattern letter, with a dummy at each end.
# Each side runs in series from its first segment to its last, and the
# dummies are tied to the vss rail.
proc baglet::respair {name args} {
    variable respair_gap

    check_kit respair
    set defaults {-dev {} -segments {} -pattern {} -w 4 -l 1.27}
    set settings [options respair $defaults $args]

    device respair [dict get $settings -dev] rppd
    set pattern [pattern respair [dict get $settings -pattern]]
    set segments [integer respair -segments [dict get $settings -segments] 2 64]
    if {$segments != [string length $pattern]} {
        fail "respair: -segments $segments disagrees with -pattern $pattern, which has [string length $pattern] letters"
    }
    set width [size respair -w [dict get $settings -w] 0.5 20]
    set length [size respair -l [dict get $settings -l] 0.5 50]
    new_name respair $name
    if {[cellname list exists ${name}_rppd] ne "0"} {
        fail "respair: cell ${name}_rppd already exists in this session"
    }

    set unit [rppd_unit ${name}_rppd $width $length]
    new_cell $name
    set pitch [expr {$width + $respair_gap}]
    set row D${pattern}D
    for {set index 0} {$index < [string length $row]} {incr index} {
        place [dict get $unit cell] [expr {$index * $pitch}] 0
    }

    # SERIES CHAINS
    # The first segment of a side starts at its top end, and the links
    # alternate between bottom and top ends from there.
    set links {top {} bottom {}}
    set ports {}
    foreach side {A B} {
        set members {}
        for {set index 0} {$index < [string length $row]} {incr index} {
            if {[string index $row $index] eq $side} {
                lappend members $index
            }
        }
        set side_name [string tolower $side]
        lappend ports [list ${side_name}1 top [lindex $members 0]]
        for {set step 0} {$step + 1 < [llength $members]} {incr step} {
            set end [expr {$step % 2 == 0 ? "bottom" : "top"}]
            dict lappend links $end [lrange $members $step [expr {$step + 1}]]
        }
        set last [expr {[llength $members] - 1}]
        set end [expr {$last % 2 == 0 ? "bottom" : "top"}]
        lappend ports [list ${side_name}2 $end [lindex $members end]]
    }

    respair_route $unit $pitch $links $ports [expr {[string length $row] - 1}]
    select clear
    return $name
}

# One rppd segment from the kit's generator, without guard ring, port labels
# or vias. Bar contacts are off because the kit's deck refuses them here
# (CntB.h1). Returns the cell and its top and bottom metal1 pads, in um
# about the segment's centre.
#
# Every pair gets its own segment cell. Magic drops the pSD of a resistor
# from the second GDS write of the same cell in a session, so a segment cell
# shared by two pairs would come out broken in the second pair's GDS.
proc baglet::rppd_unit {cell width length} {
    box 0um 0um 0um 0um
    set generated [magic::gencell_makecell sg13g2::rppd \
        w $width l $length bar 0 guard 0 vias 0 doports 0]
    cellname rename $generated $cell

    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set pads {}
    foreach {end low high} [list top 0 $y1 bottom $y0 0] {
        box [um $x0] [um $low] [um $x1] [um $high]
        select clear
        select area m1
        dict set pads $end [select bbox]
    }
    select clear
    return [dict create cell $cell top $y1 bottom $y0 pads $pads]
}

# Each end of the row has its own metal2 tracks, reached by metal1 stubs
# from the segment pads, so that nested links cross on metal2.
proc baglet::respair_route {unit pitch links ports last} {
    variable respair_track
    variable respair_track_space
    variable respair_pin
    variable respair_rail

    lassign [dict get $unit pads top] pad_left top_pad_low pad_right top_pad_high
    lassign [dict get $unit pads bottom] - - - bottom_pad_high

    # JUMPERS
    # A jumper is made wider in proportion to the segments it spans, and its
    # via arrays stay the size of a one-pitch jumper's. Every jumper then has
    # the same metal2 and via resistance, and the two sides stay equal
    # whatever the pattern.
    set reach {}
    foreach end {top bottom} {
        set sign [expr {$end eq "top" ? 1 : -1}]
        set base [expr {abs([dict get $unit $end]) + $respair_track_space}]
        set pad_edge [expr {$end eq "top" ? $top_pad_low : $bottom_pad_high}]
        set end_links [dict get $links $end]
        set tracks [respair_tracks $end_links]

        set heights {}
        foreach link $end_links track $tracks {
            lassign $link first second
            while {[llength $heights] <= $track} {
                lappend heights 0
            }
            set width [expr {$respair_track * ($second - $first)}]
            lset heights $track [expr {max([lindex $heights $track], $width)}]
        }
        set offsets {}
        set offset $base
        foreach height $heights {
            lappend offsets $offset
            set offset [expr {$offset + $height + $respair_track_space}]
        }
        dict set reach $end $offset

        foreach link $end_links track $tracks {
            lassign $link first second
            set near [expr {$sign * [lindex $offsets $track]}]
            set far [expr {$near + $sign * $respair_track * ($second - $first)}]
            set via_edge [expr {$near + $sign * $respair_track}]
            foreach index $link {
                set x [expr {$index * $pitch}]
                respair_rect m1 [expr {$x + $pad_left}] $pad_edge [expr {$x + $pad_right}] $via_edge
                respair_via [expr {$x + $pad_left}] $near [expr {$x + $pad_right}] $via_edge
            }
            respair_rect m2 [expr {$first * $pitch + $pad_left}] $near \
                [expr {$second * $pitch + $pad_right}] $far
        }
    }

    # A bottom port lands on metal2 one slot past the bottom tracks and
    # leaves under the vss rail, which blocks metal1 there.
    set landing [dict get $reach bottom]
    set rail_top [expr {-$landing}]
    if {[lsearch -index 1 $ports bottom] >= 0} {
        set rail_top [expr {-($landing + $respair_track + $respair_track_space)}]
    }
    set rail_bottom [expr {$rail_top - $respair_rail}]

    # PORTS
    set top_end [dict get $reach top]
    foreach port $ports {
        lassign $port port_name end index
        set x [expr {$index * $pitch}]
        set left [expr {$x + $pad_left}]
        set right [expr {$x + $pad_right}]
        if {$end eq "top"} {
            rect m1 $left $top_pad_low $right $top_end
            pin $port_name m1 $left $top_end $right [expr {$top_end + $respair_pin}]
        } else {
            set near [expr {-$landing}]
            set far [expr {-($landing + $respair_track)}]
            respair_rect m1 $left $bottom_pad_high $right $far
            respair_via $left $far $right $near
            set pin_top [expr {$rail_bottom - $respair_track_space}]
            rect m2 $left [expr {$pin_top - $respair_pin}] $right $near
            pin $port_name m2 $left [expr {$pin_top - $respair_pin}] $right $pin_top
        }
    }

    # DUMMIES AND VSS RAIL
    foreach index [list 0 $last] {
        set x [expr {$index * $pitch}]
        rect m1 [expr {$x + $pad_left}] $rail_bottom [expr {$x + $pad_right}] $top_pad_high
    }
    select top cell
    lassign [box values] left - right -
    pin vss m1 $left $rail_bottom $right $rail_top
}

# Greedy track assignment for links given as pairs of segment indices:
# links that overlap along the row get different tracks.
proc baglet::respair_tracks {links} {
    set order [lsort -integer -index 0 $links]
    set track_ends {}
    set assigned {}
    foreach link $order {
        lassign $link first second
        set chosen -1
        for {set track 0} {$track < [llength $track_ends]} {incr track} {
            if {[lindex $track_ends $track] < $first} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends $second
        } else {
            lset track_ends $chosen $second
        }
        dict set assigned $link $chosen
    }
    return [lmap link $links {dict get $assigned $link}]
}

# A rectangle given by any two opposite corners
proc baglet::respair_rect {type x0 y0 x1 y1} {
    rect $type [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Via1 over a metal1 and metal2 overlap, inset so both metals enclose the
# cuts that Magic generates.
proc baglet::respair_via {x0 y0 x1 y1} {
    set inset 0.1
    rect via1 [expr {min($x0, $x1) + $inset}] [expr {min($y0, $y1) + $inset}] \
        [expr {max($x0, $x1) - $inset}] [expr {max($y0, $y1) - $inset}]
}
