# CPU time of each bench in a sign-off run

namespace eval bench_times {}

# Read the simulated time and the CPU seconds of one ngspice log
# Returns a dict with simulated_ns and cpu_s, or an empty dict for a log that holds no
# ngspice analysis (a command bench).
proc bench_times::read_log {path} {
    if {![file readable $path]} {
        error "$path: no such log"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    if {[regexp -line {^\s*simulated_ns\s*=\s*(\S+)} $text -> value]} {
        if {![string is double -strict $value]} {
            error "$path: cannot read the simulated time '$value'"
        }
        dict set found simulated_ns $value
    }
    set times [regexp -all -inline -line {Total analysis time \(seconds\) = (\S+)} $text]
    if {[llength $times]} {
        set total 0.0
        foreach {- value} $times {
            if {![string is double -strict $value]} {
                error "$path: cannot read the analysis time '$value'"
            }
            set total [expr {$total + $value}]
        }
        dict set found cpu_s $total
    }
    if {[dict exists $found simulated_ns] && ![dict exists $found cpu_s]} {
        error "$path: a simulated time but no analysis time"
    }
    return $found
}

# Read every log of one run folder
# Returns a dict with the simulated time and the CPU seconds summed over its ngspice logs.
proc bench_times::read_run {folder} {
    set logs [glob -nocomplain -directory $folder *.log]
    if {![llength $logs]} {
        error "$folder: no logs"
    }
    set found [dict create]
    foreach log [lsort $logs] {
        dict for {key value} [read_log $log] {
            if {$key eq "cpu_s" && [dict exists $found cpu_s]} {
                set value [expr {$value + [dict get $found cpu_s]}]
            }
            dict set found $key $value
        }
    }
    return $found
}

# Sum the runs of every bench under a sign-off folder
# Returns a dict by bench of runs, timed runs, simulated_ns (per run, largest) and cpu_s (sum).
proc bench_times::collect {folder} {
    set runs [glob -nocomplain -types d -directory [file join $folder spec] */*]
    if {![llength $runs]} {
        error "$folder: no runs under spec"
    }
    set benches [dict create]
    foreach run [lsort $runs] {
        set bench [file tail [file dirname $run]]
        set found [read_run $run]
        if {![dict exists $benches $bench]} {
            dict set benches $bench [dict create runs 0 simulated_ns 0.0 cpu_s 0.0 timed 0]
        }
        dict with benches $bench {
            incr runs
            if {[dict exists $found cpu_s]} {
                incr timed
                set cpu_s [expr {$cpu_s + [dict get $found cpu_s]}]
            }
            if {[dict exists $found simulated_ns]} {
                set simulated_ns [expr {max($simulated_ns, [dict get $found simulated_ns])}]
            }
        }
    }
    return $benches
}

# Return a Markdown table, the benches with the most CPU time first
proc bench_times::table {benches} {
    set order {}
    dict for {bench values} $benches {
        lappend order [list $bench [dict get $values cpu_s]]
    }
    set lines [list "| Bench | Simulated ns per run | Runs | CPU s, all runs | CPU s per run |" "|---|---|---|---|---|"]
    foreach entry [lsort -real -decreasing -index 1 $order] {
        set values [dict get $benches [lindex $entry 0]]
        dict with values {
            if {$timed == 0} {
                lappend lines "| [lindex $entry 0] | none | $runs | not in the logs | |"
                continue
            }
            set simulated [expr {$simulated_ns > 0 ? [format %.0f $simulated_ns] : "none"}]
            lappend lines [format "| %s | %s | %d | %.0f | %.0f |" [lindex $entry 0] $simulated $runs $cpu_s [expr {$cpu_s / $timed}]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        puts stderr "usage: tclsh scripts/bench_times.tcl build/signoff/NAME"
        exit 2
    }
    puts stderr "reading the run logs under $folder"
    puts [bench_times::table [bench_times::collect $folder]]
}
