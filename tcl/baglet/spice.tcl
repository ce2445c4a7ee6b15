# NGSPICE RUNS OF THE COMMAND BENCHES
# The clocked, trimdac and reference benches run ngspice the same way: the
# kit's .spiceinit beside the deck on one thread, a batch run, and a log
# that is scanned for errors ngspice reports without failing.

namespace eval baglet::spice {}

# A setting that signoff passes in the environment (SIGNOFF_DIR, ...).
proc baglet::spice::setting {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$bench: $name is not set"
    }
    return $::env($name)
}

proc baglet::spice::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The kit's .spiceinit in DIR, where ngspice is run, and the environment it
# needs. The kit's OSDI models run on two threads unless num_threads is set
# before the deck loads; OMP_NUM_THREADS does not reach them.
proc baglet::spice::prepare {bench dir} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {} ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "$bench: no kit .spiceinit at $init"
    }
    if {![file isdirectory $dir]} {
        error "$bench: no run folder $dir"
    }
    file copy -force $init [file join $dir .spiceinit]
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
}

# Lines of an ngspice log that void a run although ngspice exits with 0.
proc baglet::spice::failure {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|simulation\(s\) aborted|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# Write DECK to DIR/NAME.sp and run it in DIR, with its log in DIR/NAME.log.
# Returns the log.
proc baglet::spice::run {bench dir name deck} {
    set dir [file normalize $dir]
    set channel [open [file join $dir $name.sp] w]
    puts $channel $deck
    close $channel
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$status} {
        error "$bench: ngspice failed, see $log: $message"
    }
    if {![file readable $log]} {
        error "$bench: ngspice wrote no log $log"
    }
    set text [read_file $log]
    set line [failure $text]
    if {$line ne {}} {
        error "$bench: ngspice reported \"$line\", see $log"
    }
    return $text
}
