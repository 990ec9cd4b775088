# Mismatch composition tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts mismatch.tcl]

# Write an ngspice log with ideal currents, one unit each, and the overrides given
proc ideal_log {{overrides {}}} {
    set lines {}
    foreach half {p n} {
        foreach cell $mismatch::cells {
            lassign $cell name units
            set value [expr {$units * 1e-4}]
            if {[dict exists $overrides ${half}_$name]} {
                set value [dict get $overrides ${half}_$name]
            }
            lappend lines "i_${half}_$name          =  $value from=  6.000000e-09 to=  8.000000e-09"
        }
    }
    return [join $lines \n]
}

test currents-1 {every cell is read from the log} -body {
    dict size [mismatch::currents [ideal_log]]
} -result 36

test currents-2 {a missing cell fails} -body {
    mismatch::currents [string map {i_n_b1 i_n_bx} [ideal_log]]
} -returnCodes error -result {no current for cell n b1}

test currents-3 {a garbled current fails} -body {
    mismatch::currents [ideal_log {p_t3 nan(x)}]
} -returnCodes error -match glob -result {cell p t3:*not a number}

test amplitude-1 {code 127 sums every unit of both halves} -body {
    format %.6f [mismatch::amplitude [mismatch::currents [ideal_log]] 127]
} -result 0.025400

test amplitude-2 {code 9 is one thermometer and the smallest binary cell of each half} -body {
    format %.6f [mismatch::amplitude [mismatch::currents [ideal_log]] 9]
} -result 0.001800

test amplitude-3 {code 4 is the four-unit binary cell of each half} -body {
    format %.6f [mismatch::amplitude [mismatch::currents [ideal_log]] 4]
} -result 0.000800

test linearity-1 {ideal weights have no INL} -body {
    format %.6f [dict get [mismatch::linearity [mismatch::currents [ideal_log]]] inl_lsb]
} -result 0.000000

test linearity-2 {a first thermometer cell one unit strong in one half reads 0.32 LSB at code 8} -body {
    set result [mismatch::linearity [mismatch::currents [ideal_log {p_t0 9e-4}]]]
    list [format %.2f [dict get $result inl_lsb]] [dict get $result worst_code]
} -result {0.32 8}

test linearity-3 {the same error in the last thermometer cell reads 0.40 LSB at code 120} -body {
    set result [mismatch::linearity [mismatch::currents [ideal_log {n_t14 9e-4}]]]
    list [format %.2f [dict get $result inl_lsb]] [dict get $result worst_code]
} -result {0.40 120}

cleanupTests
