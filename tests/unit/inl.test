# Linearity measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts inl.tcl]

# Sample a sine of the given amplitude and phase at 0.9 GHz for 10 ns in 5 ps steps
proc sine {amplitude phase} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 5e-12}]
        lappend times $time
        lappend values [expr {$amplitude * sin(2 * 3.14159265358979 * 0.9e9 * $time + $phase) + 3.3}]
    }
    return [list $times $values]
}

test amplitude-1 {a 0.7 V sine reads 0.7 V whatever its phase and offset} -body {
    lassign [sine 0.7 1.0] times values
    format %.3f [inl::amplitude $times $values 0.9e9 4 9e-9]
} -result 0.700

test amplitude-2 {half the amplitude reads half} -body {
    lassign [sine 0.35 2.0] times values
    format %.3f [inl::amplitude $times $values 0.9e9 4 9e-9]
} -result 0.350

test amplitude-3 {a window outside the record fails} -body {
    lassign [sine 0.7 0] times values
    inl::amplitude $times $values 0.9e9 4 -1e-9
} -returnCodes error -match glob -result {no samples cover*}

test worst-1 {a straight line has no INL} -body {
    format %.6f [dict get [inl::worst {{0 0} {1 2} {2 4} {3 6}}] inl_lsb]
} -result 0.000000

test worst-2 {one code raised by one LSB reads 0.8 LSB at that code, in both orders} -body {
    set forward [inl::worst {{0 0} {1 1} {2 3} {3 3} {4 4}}]
    set backward [inl::worst {{4 4} {3 3} {2 3} {1 1} {0 0}}]
    list [format %.3f [dict get $forward inl_lsb]] [dict get $forward worst_code] \
        [format %.3f [dict get $backward inl_lsb]] [dict get $backward worst_code]
} -result {0.800 2 0.800 2}

test worst-3 {a falling amplitude fails} -body {
    inl::worst {{0 4} {1 3} {2 2}}
} -returnCodes error -match glob -result {*does not rise*}

test worst-4 {two codes are too few} -body {
    inl::worst {{0 0} {1 1}}
} -returnCodes error -match glob -result {only 2 codes*}

cleanupTests
