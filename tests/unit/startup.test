# Start-up measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts startup.tcl]
set cases [file join $root tests cases]
set period [expr {1.0 / 0.9e9}]

test startup-1 {a 10 ns time constant with 3 % carrier ripple settles within 1 % after 4.6 time constants} -body {
    set result [startup::run [list [file join $cases startup_tau10.txt] 100e-9] $period]
    expr {abs([dict get $result startup_ns] - 46.05) < 1.2}
} -result 1

test startup-2 {twice the time constant takes twice as long} -body {
    set fast [dict get [startup::run [list [file join $cases startup_tau10.txt] 100e-9] $period] startup_ns]
    set slow [dict get [startup::run [list [file join $cases startup_tau20.txt] 100e-9] $period] startup_ns]
    expr {abs($slow / $fast - 2) < 0.06}
} -result 1

test startup-3 {the slower of two cases sets the figure, in both orders} -body {
    set fast [list [file join $cases startup_tau10.txt] 100e-9]
    set slow [list [file join $cases startup_tau20.txt] 100e-9]
    list [expr {round([dict get [startup::run [concat $fast $slow] $period] startup_ns])}] \
        [expr {round([dict get [startup::run [concat $slow $fast] $period] startup_ns])}]
} -result {92 92}

test startup-4 {the slowest signal sets the time} -body {
    expr {round([dict get [startup::run [list [file join $cases startup_vcas_slow.txt] 100e-9] $period] startup_ns])}
} -result 92

test startup-5 {a signal that settles from above is judged in the same band} -body {
    expr {abs([dict get [startup::run [list [file join $cases startup_overshoot.txt] 100e-9] $period] startup_ns] - 78.2) < 1.2}
} -result 1

test startup-6 {a later start shortens the figure by the same amount} -body {
    set early [dict get [startup::run [list [file join $cases startup_tau20.txt] 100e-9] $period] startup_ns]
    set late [dict get [startup::run [list [file join $cases startup_tau20.txt] 120e-9] $period] startup_ns]
    expr {abs($early - $late - 20) < 1.2}
} -result 1

test startup-7 {a tail that still moves fails} -body {
    startup::run [list [file join $cases startup_ramp.txt] 100e-9] $period
} -returnCodes error -match glob -result {*vcas: tail not settled*}

test startup-13 {a tail that creeps inside the 1 % band fails} -body {
    startup::run [list [file join $cases startup_creep.txt] 100e-9] $period
} -returnCodes error -match glob -result {*vcas: tail still drifts*}

test startup-8 {a reference that never starts fails} -body {
    startup::run [list [file join $cases startup_dead.txt] 100e-9] $period
} -returnCodes error -match glob -result {*reference_current: never starts*}

test startup-9 {a record without the reference current fails} -body {
    startup::run [list [file join $cases wakeup_fast.txt] 20e-9] $period
} -returnCodes error -match glob -result {*no vector*}

test startup-10 {a garbled record fails} -body {
    startup::run [list [file join $cases pulses_garbled.txt] 1e-9] $period
} -returnCodes error -match glob -result {*pulses_garbled.txt*}

test startup-11 {a missing record fails} -body {
    startup::run [list [file join $cases startup_none.txt] 100e-9] $period
} -returnCodes error -match glob -result {*no such waveform file*}

test startup-12 {a start time outside the record or without a record fails} -body {
    list [catch {startup::run [list [file join $cases startup_tau10.txt] 1e-6] $period}] \
        [catch {startup::run [list [file join $cases startup_tau10.txt]] $period}] \
        [catch {startup::run [list [file join $cases startup_tau10.txt] soon] $period}]
} -result {1 1 1}

cleanupTests
