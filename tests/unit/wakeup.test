# Wake-up measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts wakeup.tcl]
set cases [file join $root tests cases]

test wakeup-1 {an envelope with a 10 ns time constant is within 0.5 dB after 2.88 time constants} -body {
    set result [wakeup::run [file join $cases wakeup_fast.txt] 0.9e9]
    list [expr {abs([dict get $result wakeup_ns] - 28.8) < 1.2}] [expr {abs([dict get $result bias_settle_ns] - 92.1) < 1.0}]
} -result {1 1}

test wakeup-2 {twice the time constant takes twice as long} -body {
    set fast [dict get [wakeup::run [file join $cases wakeup_fast.txt] 0.9e9] wakeup_ns]
    set slow [dict get [wakeup::run [file join $cases wakeup_slow.txt] 0.9e9] wakeup_ns]
    expr {abs($slow / $fast - 2) < 0.1}
} -result 1

test wakeup-3 {the slower bias node sets the bias time} -body {
    expr {[dict get [wakeup::run [file join $cases wakeup_slow.txt] 0.9e9] bias_settle_ns] > 150}
} -result 1

test wakeup-4 {an output that never rises fails} -body {
    wakeup::run [file join $cases wakeup_dead.txt] 0.9e9
} -returnCodes error -match glob -result {*never rises*}

test wakeup-5 {a record without PD fails} -body {
    wakeup::run [file join $cases pulses_even.txt] 0.9e9
} -returnCodes error -match glob -result {no vector v(pd)*}

test outside-1 {the last time outside a band, in both orders of the excursions} -body {
    list [wakeup::last_outside {0 1 2 3 4} {5 0 9 1 1} 0.5 1.5] [wakeup::last_outside {0 1 2 3 4} {9 5 0 1 1} 0.5 1.5]
} -result {2 2}

cleanupTests
