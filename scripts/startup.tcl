# Start-up time of the reference current and the bias nodes

source [file join [file dirname [info script]] lib waves.tcl]

namespace eval startup {
    # Signals that must settle, each with the level below which it has not started
    variable signals {vdrv 0.5 vcas 0.5 reference_current 10e-6}
}

# Return the mean of each interval of one period from start to the end of the record
proc startup::period_means {times values start period} {
    set stops {}
    set means {}
    set end [lindex $times end]
    for {set stop [expr {$start + $period}]} {$stop <= $end + $period * 1e-6} {set stop [expr {$stop + $period}]} {
        set first [lsearch -sorted -real -bisect $times [expr {$stop - $period}]]
        set last [lsearch -sorted -real -bisect $times $stop]
        if {$first < 0 || $last <= $first} {
            error "fewer than two samples in the period ending at $stop s"
        }

        # Integrate by trapezoids, because the simulator's steps are not even
        set area 0.0
        for {set index $first} {$index < $last} {incr index} {
            set step [expr {[lindex $times $index+1] - [lindex $times $index]}]
            set area [expr {$area + 0.5 * $step * ([lindex $values $index] + [lindex $values $index+1])}]
        }
        lappend stops $stop
        lappend means [expr {$area / ([lindex $times $last] - [lindex $times $first])}]
    }
    if {[llength $means] < 10} {
        error "only [llength $means] periods after $start s"
    }
    return [list $stops $means]
}

# Return the time from start until a signal stays within 1 % of its final value
proc startup::settle_time {times values start period floor} {
    lassign [period_means $times $values $start $period] stops means

    # Final value from the last 10 % of the record
    set tailStart [expr {$start + 0.9 * ([lindex $stops end] - $start)}]
    set tail {}
    foreach stop $stops mean $means {
        if {$stop >= $tailStart} {
            lappend tail $mean
        }
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    if {abs($final) < $floor} {
        error "never starts: final value [format %.4g $final] below [format %.4g $floor]"
    }
    set low [expr {min($final * 0.99, $final * 1.01)}]
    set high [expr {max($final * 0.99, $final * 1.01)}]
    foreach mean $tail {
        if {$mean < $low || $mean > $high} {
            error "tail not settled: [format %.4g $mean] against a final value of [format %.4g $final]"
        }
    }

    # A slow ramp can stay inside the band over the tail and still be far from its end, so the
    # first and last quarters of the tail must also agree within 0.1 %.
    set quarter [expr {max(1, [llength $tail] / 4)}]
    set first [expr {[tcl::mathop::+ {*}[lrange $tail 0 $quarter-1]] / $quarter}]
    set last [expr {[tcl::mathop::+ {*}[lrange $tail end-[expr {$quarter - 1}] end]] / $quarter}]
    if {abs($last - $first) > 0.001 * abs($final)} {
        error "tail still drifts: [format %.4g $first] to [format %.4g $last] over the last 10 % of the record"
    }

    # Last period whose mean lies outside the band
    set settled $start
    foreach stop $stops mean $means {
        if {$mean < $low || $mean > $high} {
            set settled $stop
        }
    }
    return [expr {$settled - $start}]
}

# Judge one record from its start time, and return the slowest signal's settling time
proc startup::record {path start period} {
    variable signals
    set columns [waves::read $path]
    set times [waves::column $columns time]
    if {$start <= [lindex $times 0] || $start >= [lindex $times end]} {
        error "$path: start $start s lies outside the record"
    }
    set slowest 0.0
    foreach {name floor} $signals {
        if {[catch {settle_time $times [waves::column $columns $name] $start $period $floor} time]} {
            error "$path: $name: $time"
        }
        set slowest [expr {max($slowest, $time)}]
    }
    return $slowest
}

# Judge every record and return the longest settling time
proc startup::run {cases period} {
    if {[llength $cases] == 0 || [llength $cases] % 2} {
        error "give a record and a start time for each case"
    }
    set times {}
    foreach {path start} $cases {
        if {![string is double -strict $start]} {
            error "start time '$start' is not a number"
        }
        lappend times [record $path $start $period]
    }
    return [dict create startup_ns [expr {[tcl::mathfunc::max {*}$times] * 1e9}] case_ns [lmap time $times {expr {$time * 1e9}}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set cases {}
    foreach {name start} $argv {
        lappend cases [file join $folder $name] $start
    }
    puts "judging start-up in $folder over one carrier period of 0.9 GHz"
    if {[catch {startup::run $cases [expr {1.0 / 0.9e9}]} result]} {
        puts stderr "error: $result"
        exit 1
    }
    foreach {name start} $argv time [dict get $result case_ns] {
        puts [format "%s from %s s: %.1f ns" $name $start $time]
    }
    puts [format "startup_ns = %.5g" [dict get $result startup_ns]]
}
