# ARGUMENTS
case trimdac-bits-missing {-bits not given} -body {
    rejects {baglet::trimdac t1 -dev sg13_hv_nmos}
} -match glob -result {*option -bits is required*}

case trimdac-bits-low {-bits just below its range} -body {
    rejects {baglet::trimdac t1 -bits 0 -dev sg13_hv_nmos}
} -match glob -result {*-bits must lie in 1..6, got 0*}

case trimdac-bits-high {-bits just above its range} -body {
    rejects {baglet::trimdac t1 -bits 7 -dev sg13_hv_nmos}
} -match glob -result {*-bits must lie in 1..6, got 7*}

case trimdac-bits-garbled {-bits not an integer} -body {
    rejects {baglet::trimdac t1 -bits five -dev sg13_hv_nmos}
} -match glob -result {*-bits must be an integer, got "five"*}

case trimdac-dev-unknown {a device other than sg13_hv_nmos} -body {
    rejects {baglet::trimdac t1 -bits 5 -dev sg13_hv_pmos}
} -match glob -result {*trimdac: unknown -dev "sg13_hv_pmos" (only sg13_hv_nmos)*}

case trimdac-dummies-low {-dummies just below its range} -body {
    rejects {baglet::trimdac t1 -bits 5 -dev sg13_hv_nmos -dummies -1}
} -match glob -result {*-dummies must lie in 0..4, got -1*}

case trimdac-gate-short {a gate too short for the tracks that run over it} -body {
    rejects {baglet::trimdac t1 -bits 5 -dev sg13_hv_nmos -l 5.3}
} -match glob -result {*trimdac: 5 bits need 4.40 um of tracks over a gate of 5.3 um*}

case trimdac-gate-just-long-enough {the shortest gate that holds the tracks} -body {
    baglet::trimdac tshort -bits 5 -dev sg13_hv_nmos -l 5.4
} -result tshort

# COMMON CENTROID
# Every bit and the reference must keep their centroid at the middle unit.
proc role_centroids {bits} {
    set roles [baglet::trim_roles $bits]
    set middle [expr {([llength $roles] - 1) / 2.0}]
    set sums {}
    for {set index 0} {$index < [llength $roles]} {incr index} {
        dict lappend sums [lindex $roles $index] [expr {$index - $middle}]
    }
    set result {}
    foreach role [lsort [dict keys $sums]] {
        set offsets [dict get $sums $role]
        lappend result $role [llength $offsets] [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    }
    return $result
}

case trimdac-roles-5 {five bits: 1, 2, 4, 8 and 16 units and two reference units, all centred} -body {
    role_centroids 5
} -result {0 1 0.0 1 2 0.0 2 4 0.0 3 8 0.0 4 16 0.0 ref 2 0.0}

case trimdac-roles-1 {one bit: the middle unit and a reference unit at each side} -body {
    baglet::trim_roles 1
} -result {ref 0 ref}

case trimdac-roles-order {the largest bit takes every odd distance from the middle} -body {
    lrange [baglet::trim_roles 3] 0 4
} -result {ref 2 1 2 0}

# DRAWN CELL
case trimdac-builds {a 2-bit DAC with one dummy a side, counted from the layout} -body {
    baglet::trimdac tsmall -bits 2 -dev sg13_hv_nmos -dummies 1
    baglet::ring tsmall -kind ptap
    dict get [baglet::unit_count [baglet::devices tsmall] sg13_hv_nmos] dummy
} -result 2
