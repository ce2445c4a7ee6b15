# Preamp and trim reference of cmp4g alone, its currents into fixed loads:
# tclsh benches/gmref.tcl
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "gmref: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# The tail cell's reference diode is replaced by 1.07 V and tos's by 1.0 V,
# near their operating points at tt.
set channel [open [file join $dir gmref.sp] w]
puts $channel "cmp4g reference bench
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
vvcc vcc 0 {vdd}
vtail tailref 0 1.07
vtrim trimref 0 1.0
xref tailref trimref vcc 0 gmref
.option noopiter
.control
op
let tail_ua = i(vtail) * 1e6
let trim_ua = i(vtrim) * 1e6
let vbe_v = v(xref.vb)
let emitter_mv = v(xref.eb) * 1e3
let start_v = v(xref.start)
print tail_ua trim_ua vbe_v emitter_mv start_v
.endc
.end"
close $channel
file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
set channel [open [file join $dir .spiceinit] a]
puts $channel "set num_threads=1"
close $channel

set ::env(PDK) ihp-sg13g2
cd $dir
if {[catch {exec ngspice -b gmref.sp 2>@1} output]} {
    puts stderr "gmref: ngspice failed: $output"
    exit 1
}
set count 0
foreach line [split $output \n] {
    if {[regexp -nocase {^\s*error\M} $line]} {
        puts stderr "gmref: ngspice reported \"[string trim $line]\""
        exit 1
    }
    if {[regexp {^(tail_ua|trim_ua|vbe_v|emitter_mv|start_v) = (\S+)$} [string trim $line] -> name value]} {
        puts "$name = $value"
        incr count
    }
}
if {$count != 5} {
    puts stderr "gmref: $count of 5 figures printed"
    exit 1
}
