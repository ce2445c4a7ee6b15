# KIT UNITS
# npn13G2 comes from the kit's KLayout PCell, because Magic's own npn
# generator gives GDS that the kit's DRC deck refuses. It is read with
# gds readonly, so its layers reach the output unchanged.
proc baglet::npn_unit {nx} {
    variable home
    set cell npn13G2_nx$nx
    set file [file join [build_dir] units $cell.gds]
    set shapes [file rootname $file].tcl
    set generator [file join $home npn_unit.py]
    if {![file exists $file] || ![file exists $shapes]
            || [file mtime $generator] > [file mtime $file]} {
        # Each build writes its own pair of files and renames them into
        # place, shapes first, so that parallel builds never read a half
        # written unit.
        file mkdir [file dirname $file]
        set own [file rootname $file].[pid]
        klayout $generator nx $nx out $own.gds
        file rename -force $own.tcl $shapes
        file rename -force $own.gds $file
    }
    foreach path [list $file $shapes] {
        if {![file exists $path]} {
            fail "npn unit $path was not written"
        }
    }

    if {[cellname list exists $cell] eq "0"} {
        gds readonly true
        gds read $file
        if {[cellname list exists $cell] eq "0"} {
            fail "reading $file gave no cell $cell"
        }
    }

    set channel [open $shapes]
    set geometry [read $channel]
    close $channel
    return [dict create cell $cell {*}$geometry]
}

# One sg13_hv_nmos finger from Magic's generator, without guard ring, vias
# or port labels, renamed to CELL. GATE is top, bottom or none and places
# the poly contact. Returns the cell and its shapes in um about its origin:
# the diffusion and poly boxes, the two source and drain strips of metal1
# (left and right) and the gate pad, if any.
proc baglet::mos_unit {cell w l gate} {
    switch -- $gate {
        top    {set contacts {topc 1 botc 0}}
        bottom {set contacts {topc 0 botc 1}}
        none   {set contacts {topc 0 botc 0}}
        default {fail "mos_unit: gate contact must be top, bottom or none, got \"$gate\""}
    }
    box 0um 0um 0um 0um
    set generated [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w $w l $l nf 1 m 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    cellname rename $generated $cell

    load $cell
    set unit [dict create cell $cell]
    dict set unit diffusion [type_bbox hvndiff]
    dict set unit poly [type_bbox poly]
    lassign [dict get $unit diffusion] x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2.0}]
    dict set unit left [type_bbox m1 $x0 $y0 $middle $y1]
    dict set unit right [type_bbox m1 $middle $y0 $x1 $y1]
    if {$gate ne "none"} {
        lassign [dict get $unit poly] - p0 - p1
        if {$gate eq "top"} {
            dict set unit pad [type_bbox m1 $x0 $y1 $x1 $p1]
        } else {
            dict set unit pad [type_bbox m1 $x0 $p0 $x1 $y0]
        }
    }
    select clear
    return $unit
}

# Bounding box in um of the paint of TYPE in the current cell, or inside the
# area given. Fails when there is none.
proc baglet::type_bbox {type args} {
    if {[llength $args] == 4} {
        box {*}[lmap value $args {um $value}]
    } else {
        select top cell
    }
    select clear
    select area $type
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] == [lindex $found 2]} {
        fail "no $type in [cellname list self] inside [box values]"
    }
    return [lmap value $found {expr {double($value)}}]
}
