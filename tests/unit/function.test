# Function and run-rate measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts function_errors.tcl]
source [file join $root scripts run_rate.tcl]
set cases [file join $root tests cases]

# Build 24 carrier cycles of 1 ns and gate pulses for the cycles listed as on
proc carrier {} {
    set pulses {}
    for {set cycle 0} {$cycle < 24} {incr cycle} {
        lappend pulses [list [expr {$cycle * 1e-9 + 0.1e-9}] 0.5e-9]
    }
    return $pulses
}
proc gates {onCycles} {
    set pulses {}
    foreach cycle $onCycles {
        lappend pulses [list [expr {$cycle * 1e-9 + 0.12e-9}] 0.5e-9]
    }
    return $pulses
}
proc range {from to} {
    set numbers {}
    for {set index $from} {$index < $to} {incr index} {
        lappend numbers $index
    }
    return $numbers
}
# Code 127 from 0 ns, code 0 from 8 ns, code 127 from 16 ns, end at 24 ns
set windows {{0 127} {8e-9 0} {16e-9 127} {24e-9 -1}}

test expected-1 {thermometer and binary cells} -body {
    list [function::expected 7 64] [function::expected 8 64] [function::expected 14 127] \
        [function::expected l2 4] [function::expected l1 4] [function::expected l0 5]
} -result {1 0 1 1 0 1}

test cell-1 {a clean cell has no error, with one cycle of latency} -body {
    set on [concat [range 0 9] [range 17 24]]
    set counts [function::check_cell 0 [carrier] [gates $on] $windows 0.5e-9 1e-9]
    list [dict get $counts wrong] [dict get $counts partial] [dict get $counts extra] [dict get $counts changes] [dict get $counts checked]
} -result {0 0 0 0 15}

test cell-2 {a half-width pulse is partial} -body {
    set pulses [gates [concat [range 0 9] [range 17 24]]]
    lset pulses 3 1 0.25e-9
    dict get [function::check_cell 0 [carrier] $pulses $windows 0.5e-9 1e-9] partial
} -result 1

test cell-3 {two pulses in one cycle are one extra} -body {
    set pulses [gates [concat [range 0 9] [range 17 24]]]
    lappend pulses {4.3e-9 0.1e-9}
    dict get [function::check_cell 0 [carrier] [lsort -real -index 0 $pulses] $windows 0.5e-9 1e-9] extra
} -result 1

test cell-4 {a missing pulse after the latency is wrong} -body {
    set on [concat [range 0 5] [range 6 9] [range 17 24]]
    dict get [function::check_cell 0 [carrier] [gates $on] $windows 0.5e-9 1e-9] wrong
} -result 1

test cell-5 {a cell that turns on and off again within a code counts two extra changes} -body {
    set on [concat [range 0 9] {12} [range 17 24]]
    set counts [function::check_cell 0 [carrier] [gates $on] $windows 0.5e-9 1e-9]
    list [dict get $counts changes] [dict get $counts wrong]
} -result {2 1}

test cell-6 {a cell that never turns on is wrong in every judged on cycle} -body {
    dict get [function::check_cell 0 [carrier] {} $windows 0.5e-9 1e-9] wrong
} -result 10

test cell-7 {a runt before the first code window is not judged} -body {
    set pulses [gates [concat [range 0 9] [range 17 24]]]
    lset pulses 0 1 0.25e-9
    set late {{1e-9 127} {8e-9 0} {16e-9 127} {24e-9 -1}}
    list [dict get [function::check_cell 0 [carrier] $pulses $late 0.5e-9 1e-9] partial] \
        [dict get [function::check_cell 0 [carrier] $pulses $windows 0.5e-9 1e-9] partial]
} -result {0 1}

test codes-1 {a code above 127 fails} -body {
    waves::read_codes [file join $cases codes_garbled.codes]
} -returnCodes error -match glob -result {*'200' is not a 7-bit code}

test codes-2 {a missing code list fails} -body {
    waves::read_codes [file join $cases no_such.codes]
} -returnCodes error -match glob -result {*no such code list}

test rate-1 {1500 s over 750 ns is 2 s per ns} -body {
    dict get [run_rate [file join $cases rate_ok.log]] cpu_s_per_ns
} -result 2.0

test rate-2 {a log without the analysis time fails} -body {
    run_rate [file join $cases rate_no_time.log]
} -returnCodes error -match glob -result {*no total analysis time*}

test rate-3 {a missing log fails} -body {
    run_rate [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such log}

# Write 40 ns of waves: CLK of 8 ns, READY high, a 1 ns carrier on both lines and every gate a
# copy of its carrier, except the gate named silent, which stays low
proc write_waves {path gateNames {silent ""}} {
    set handle [open $path w]
    puts $handle "time v(clkmon) v(ready) v(xdut.xcore.logp) v(xdut.xcore.logn) [join $gateNames]"
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$step * 0.05e-9}]
        set clock [expr {fmod($time, 8e-9) < 4e-9 ? 0 : 1.8}]
        set carrier [expr {fmod($time, 1e-9) >= 0.2e-9 && fmod($time, 1e-9) < 0.6e-9 ? 1.8 : 0}]
        set row [list $time $clock 1.8 $carrier $carrier]
        foreach name $gateNames {
            lappend row [expr {$name eq $silent ? 0 : $carrier}]
        }
        puts $handle [join $row]
    }
    close $handle
}
proc gate_names {} {
    set names {}
    foreach half {p n} {
        foreach cell {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 l2 l1 l0} {
            lappend names gate_$half$cell
        }
    }
    return $names
}
set fullCodes [file join $cases full_code.codes]

test run-1 {every gate pulsing with its carrier at full code has no error} -body {
    write_waves [file join [temporaryDirectory] clean.txt] [gate_names]
    set totals [function::run [file join [temporaryDirectory] clean.txt] $fullCodes]
    list [dict get $totals errors] [dict get $totals checked]
} -result {0 360}

test run-2 {a gate that stays low at full code is wrong in every judged cycle} -body {
    write_waves [file join [temporaryDirectory] silent.txt] [gate_names] gate_n5
    set totals [function::run [file join [temporaryDirectory] silent.txt] $fullCodes]
    list [dict get $totals wrong] [dict get $totals errors]
} -result {10 10}

test run-3 {gates under their hierarchical names fail} -body {
    set names [lmap name [gate_names] {regsub {gate_(p|n)(.*)} $name {v(xdut.xcore.xarray.xcell\1\2.g)}}]
    write_waves [file join [temporaryDirectory] named.txt] $names
    function::run [file join [temporaryDirectory] named.txt] $fullCodes
} -returnCodes error -match glob -result {no vector gate_p0 *}

test run-4 {a missing waveform file fails} -body {
    function::run [file join $cases no_such.txt] $fullCodes
} -returnCodes error -match glob -result {*no such waveform file}

foreach name {clean.txt silent.txt named.txt} {
    file delete [file join [temporaryDirectory] $name]
}

cleanupTests
