# SUBSTRATE RING
namespace eval baglet {
    variable ring_width 0.6      ;# psd and metal1, um
    variable ring_gap 0.5        ;# from the cell's box to the ring's inside, um
}

# A closed ptap ring (psd, contacts and metal1) around everything drawn in
# CELL, labelled vss. Every primitive runs its vss rail on metal1 to both
# sides of its box, at the height of its vss label, and the ring is strapped
# to that rail on both sides.
proc baglet::ring {cell args} {
    variable ring_width
    variable ring_gap

    check_kit ring
    set settings [options ring {-kind {}} $args]
    old_cell ring $cell
    set kind [dict get $settings -kind]
    if {$kind ne "ptap"} {
        fail "ring: unknown -kind \"$kind\" (only ptap, a substrate ring tied to vss)"
    }

    load $cell
    set rail [cell_label $cell vss]
    if {$rail eq ""} {
        fail "ring: cell $cell has no vss label to tie the ring to"
    }

    select top cell
    lassign [box values] left bottom right top
    set x0 [expr {$left - $ring_gap - $ring_width}]
    set y0 [expr {$bottom - $ring_gap - $ring_width}]
    set x1 [expr {$right + $ring_gap + $ring_width}]
    set y1 [expr {$top + $ring_gap + $ring_width}]

    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $ring_width}]] \
        [list $x0 [expr {$y1 - $ring_width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $ring_width}] $y1] \
        [list [expr {$x1 - $ring_width}] $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect m1 $a $b $c $d
    }

    # Contacts stay 0.1 um inside the diffusion for the pSD and Metal1 rules.
    foreach side $sides {
        lassign $side a b c d
        rect psc [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }

    # VSS STRAPS
    lassign $rail rail_bottom rail_top
    rect m1 [expr {$x0 + $ring_width}] $rail_bottom $left $rail_top
    rect m1 $right $rail_bottom [expr {$x1 - $ring_width}] $rail_top

    pin vss m1 $x0 $y0 [expr {$x0 + $ring_width}] [expr {$y0 + $ring_width}]
    select clear
    return $cell
}

# Height span of the first label NAME in the current cell, or "" when there
# is none.
proc baglet::cell_label {cell name} {
    box 0 0 0 0
    if {[catch {findlabel $name} message]} {
        return ""
    }
    lassign [box values] x0 y0 x1 y1
    if {$x0 == 0 && $y0 == 0 && $x1 == 0 && $y1 == 0} {
        return ""
    }
    return [list $y0 $y1]
}
