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
        file mkdir [file dirname $file]
        klayout $generator nx $nx out $file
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
