# CPU seconds per simulated nanosecond of one ngspice run

# Read the analysis time and the simulated span from an ngspice log
proc run_rate {path} {
    if {![file readable $path]} {
        error "$path: no such log"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "$path: no total analysis time; the deck must end with 'rusage all'"
    }
    if {![regexp -line {^simulated_ns\s*=\s*([0-9.eE+-]+)} $text -> span]} {
        error "$path: no simulated_ns line"
    }
    if {![string is double -strict $seconds] || ![string is double -strict $span] || $span <= 0} {
        error "$path: unreadable time figures '$seconds' and '$span'"
    }
    return [dict create cpu_s $seconds simulated_ns $span cpu_s_per_ns [expr {$seconds / $span}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $folder run.log]}]
    if {[catch {run_rate $path} result]} {
        puts stderr "error: $result"
        exit 1
    }
    puts [format "cpu_s_per_ns = %.4g" [dict get $result cpu_s_per_ns]]
}
