package require baglet

box 0um 0um 0um 0um
set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 1 nf 1 guard 0 doports 1]
box 0um 0um 0um 0um
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.5 nf 1 guard 0 doports 1]
baglet::new_cell mosrow

# ROW
# The end units are dummies with drain, gate and source on the vss rail.
for {set index 0} {$index < 7} {incr index} {
    set x [expr {$index * 3.0}]
    baglet::place $unit $x 0
    baglet::rect m1 [expr {$x + 0.54}] -2.0 [expr {$x + 0.84}] -0.93
    if {$index == 0 || $index == 6} {
        baglet::rect m1 [expr {$x - 0.84}] -2.0 [expr {$x - 0.54}] -0.93
        baglet::rect m1 [expr {$x - 0.3}] -2.0 [expr {$x + 0.3}] -1.115
    } else {
        baglet::rect m1 [expr {$x - 0.84}] 0.93 [expr {$x - 0.54}] 2.2
    }
}
baglet::pin out m1 2.16 2.2 15.46 2.6
baglet::rect m1 -0.84 -2.6 18.84 -2.0
baglet::pin vss m1 -0.84 -2.6 -0.24 -2.0

# SWITCHES
baglet::place $switch 5.0 5.0
baglet::place $switch 13.0 5.0

baglet::ring mosrow -kind ptap
load mosrow
select top cell
gds write [file join $out mosrow.gds]
