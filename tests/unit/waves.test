# Waveform measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts lib waves.tcl]

# Crossings and pulses of a known wave
test crossings-1 {a rising and a falling crossing at known times} -body {
    set found [waves::crossings {0 1 2 3} {0 1 1 0} 0.25]
    list [lindex $found 0 0] [lindex $found 0 1] [lindex $found 1 0] [lindex $found 1 1]
} -result {0.25 1 2.75 -1}

test pulses-1 {a 300 ps pulse in a 1 ns period reads 300 ps, not 600 or 700} -body {
    set times {0 1e-10 2e-10 5e-10 6e-10 1e-9 1.1e-9 1.2e-9 1.5e-9 1.6e-9}
    set values {0 0 1 1 0 0 0 1 1 0}
    set widths {}
    foreach pulse [waves::high_pulses $times $values 0.5] {
        lappend widths [format %.0f [expr {[lindex $pulse 1] * 1e12}]]
    }
    set widths
} -result {400 400}

test pulses-2 {a wave that starts high drops its first, incomplete pulse} -body {
    llength [waves::high_pulses {0 1 2 3 4 5} {1 1 0 0 1 0} 0.5]
} -result 1

test pulses-3 {pulses that begin before the settle time are ignored} -body {
    llength [waves::high_pulses {0 1 2 3 4 5 6} {0 1 0 0 1 0 0} 0.5 2]
} -result 1

test median-1 {median of unequal values in both orders} -body {
    list [waves::median {3 1 2}] [waves::median {1 2 3}] [waves::median {4 1 3 2}]
} -result {2 2 2.5}

cleanupTests
