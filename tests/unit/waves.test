# Waveform measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts lib waves.tcl]
source [file join $root scripts pulse_widths.tcl]
set cases [file join $root tests cases]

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

# Whole files
test widths-1 {an even record has equal shortest and longest pulses} -body {
    set result [pulse_widths [file join $cases pulses_even.txt] 0]
    list [format %.3f [dict get $result min_pulse_ratio]] [format %.3f [dict get $result max_pulse_ratio]] \
        [format %.0f [dict get $result gate_width_ps]]
} -result {1.000 1.000 500}

test widths-2 {a runt late in the record is found} -body {
    format %.2f [dict get [pulse_widths [file join $cases pulses_runt_late.txt] 0] min_pulse_ratio]
} -result 0.40

test widths-3 {a runt early in the record is found} -body {
    format %.2f [dict get [pulse_widths [file join $cases pulses_runt_early.txt] 0] min_pulse_ratio]
} -result 0.40

test widths-4 {a stretched pulse raises the longest ratio only} -body {
    set result [pulse_widths [file join $cases pulses_long_late.txt] 0]
    list [format %.2f [dict get $result min_pulse_ratio]] [format %.2f [dict get $result max_pulse_ratio]]
} -result {1.00 1.60}

# Missing and garbled input
test input-1 {a missing file fails} -body {
    pulse_widths [file join $cases no_such_file.txt] 0
} -returnCodes error -match glob -result {*no such waveform file}

test input-2 {a garbled number fails} -body {
    pulse_widths [file join $cases pulses_garbled.txt] 0
} -returnCodes error -match glob -result {*is not a number}

test input-3 {a missing gate vector fails} -body {
    pulse_widths [file join $cases pulses_no_gate.txt] 0
} -returnCodes error -match glob -result {*no vector v(xcell.g)*}

cleanupTests
