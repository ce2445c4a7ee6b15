# Types out cells/tos.spice: tclsh cells/tos.tcl > cells/tos.spice
set bits 5
set unit "w=2u l=10u ng=1"

set ports {outa outb ref}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend ports b$bit
}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend ports b${bit}n
}
lappend ports vss

puts "* tos: 5-bit trim DAC, [expr {(1 << $bits) - 1}] sg13_hv_nmos units of 2u x 10u, two reference units, one dummy at each end, and a switch pair per bit sized with its weight"
puts "* typed out by cells/tos.tcl"
puts ".subckt tos [join $ports]"

# UNITS
puts "XD1 vss vss vss vss sg13_hv_nmos $unit"
puts "XR1 ref ref vss vss sg13_hv_nmos $unit"
puts "XR2 ref ref vss vss sg13_hv_nmos $unit"
for {set bit 0} {$bit < $bits} {incr bit} {
    for {set index 1} {$index <= (1 << $bit)} {incr index} {
        puts "XU${bit}_$index n$bit ref vss vss sg13_hv_nmos $unit"
    }
}
puts "XD2 vss vss vss vss sg13_hv_nmos $unit"

# SWITCHES
for {set bit 0} {$bit < $bits} {incr bit} {
    set width [format %g [expr {0.5 * (1 << $bit)}]]
    puts "XSA$bit outa b$bit n$bit vss sg13_hv_nmos w=${width}u l=0.45u ng=1"
    puts "XSB$bit outb b${bit}n n$bit vss sg13_hv_nmos w=${width}u l=0.45u ng=1"
}
puts ".ends tos"
