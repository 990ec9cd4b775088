# Bench time table tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts bench_times.tcl]
set cases [file join $root tests cases]

test bench_times-1 {the analyses of one run add up, and runs add up by bench} -body {
    set benches [bench_times::collect [file join $cases bench_times]]
    list [dict get $benches pout runs] [dict get $benches pout cpu_s] [dict get $benches pout simulated_ns]
} -result {2 1310.5 155.0}

test bench_times-2 {a command bench without analyses is counted and left untimed} -body {
    set benches [bench_times::collect [file join $cases bench_times]]
    list [dict get $benches logic runs] [dict get $benches logic timed]
} -result {1 0}

test bench_times-3 {the table puts the bench with the most CPU time first} -body {
    set lines [split [bench_times::table [bench_times::collect [file join $cases bench_times]]] \n]
    lrange $lines 2 end
} -result {{| pout | 155 | 2 | 1310 | 655 |} {| logic | none | 1 | not in the logs | |}}

test bench_times-4 {an analysis time that is no number fails} -body {
    bench_times::collect [file join $cases bench_times_garbled]
} -returnCodes error -match glob -result {*cannot read the analysis time 'lots'}

test bench_times-5 {a folder without runs fails} -body {
    bench_times::collect [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no runs under spec}

cleanupTests
