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

test tail-1 {a settled tail reads no change} -body {
    set result [wakeup::run [file join $cases wakeup_fast.txt] 0.9e9]
    list [expr {[dict get $result tail_pct] < 0.01}] [expr {[dict get $result tail_mrad] < 0.05}]
} -result {1 1}

test tail-2 {a 0.5 % ramp over the tail reads 0.25 % and a 4 mrad turn reads 2 mrad, and both pass} -body {
    set result [wakeup::run [file join $cases wakeup_tail_small.txt] 0.9e9]
    list [format %.2f [dict get $result tail_pct]] [format %.1f [dict get $result tail_mrad]]
} -result {0.25 2.0}

test tail-3 {a rising tail fails and prints no figure} -body {
    wakeup::run [file join $cases wakeup_tail_rising.txt] 0.9e9
} -returnCodes error -match glob -result {*tail is not settled: the carrier moved by 1.00 % and 0.00 mrad*}

test tail-4 {a falling tail fails} -body {
    wakeup::run [file join $cases wakeup_tail_falling.txt] 0.9e9
} -returnCodes error -match glob -result {*tail is not settled: the carrier moved by 1.00 % and 0.00 mrad*}

test tail-5 {a tail whose phase turns by 6 mrad fails} -body {
    wakeup::run [file join $cases wakeup_tail_turning.txt] 0.9e9
} -returnCodes error -match glob -result {*tail is not settled: the carrier moved by 0.00 % and 6.00 mrad*}

test tail-6 {the script exits non-zero and prints no wakeup_ns for an unsettled tail} -body {
    set script [file join $root scripts wakeup.tcl]
    set failed [catch {exec tclsh $script [file join $cases wakeup_tail_rising.txt] 2>@1} output]
    list $failed [string match "*wakeup_ns*" $output] [string match "*not settled*" $output]
} -result {1 0 1}

test phasor-1 {the phase of a sine is read against the time origin} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 5e-12}]
        lappend times $time
        lappend values [expr {0.7 * sin(2 * 3.14159265358979 * 0.9e9 * $time + 0.3)}]
    }
    lassign [inl::phasor $times $values 0.9e9 4 9e-9] amplitude phase
    list [format %.3f $amplitude] [format %.3f $phase]
} -result {0.700 0.300}

test outside-1 {the last time outside a band, in both orders of the excursions} -body {
    list [wakeup::last_outside {0 1 2 3 4} {5 0 9 1 1} 0.5 1.5] [wakeup::last_outside {0 1 2 3 4} {9 5 0 1 1} 0.5 1.5]
} -result {2 2}

cleanupTests
