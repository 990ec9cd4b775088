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

set cases [file join $root tests cases]
set work [file join [temporaryDirectory] mismatch_test]
file mkdir $work

test cells-1 {the weights are read from the netlist of the half} -body {
    list [lindex [mismatch::half_cells [file join $root spice dpa_half.spice]] 0] \
        [lindex [mismatch::half_cells $cases/half_weak_cell.spice] 5] [lindex [mismatch::half_cells $cases/half_weak_cell.spice] end]
} -result {{t0 8} {t5 7} {b0 1}}

test cells-2 {a half without binary cell 1 fails} -body {
    mismatch::half_cells $cases/half_missing_cell.spice
} -returnCodes error -match glob -result {*cells t0 * b2 b0 where t0 to t14 and b2 to b0 were expected}

puts "mismatch tests: running the model on cell tables"

test model-1 {the model composes ideal currents with no INL or DNL, as the cell currents do} -body {
    mismatch::write_cells $work/cells.txt [mismatch::currents [ideal_log]]
    set figures [model_tables::figures [mismatch::model_table $work $work/cells.txt]]
    list [format %.4f [dict get $figures inl_lsb]] [format %.4f [dict get $figures dnl_lsb]]
} -result {0.0000 0.0000}

test model-2 {the model reads the INL of a strong cell as the cell currents give it} -body {
    set currents [mismatch::currents [ideal_log {n_t14 9e-4}]]
    mismatch::write_cells $work/cells.txt $currents
    set figures [model_tables::figures [mismatch::model_table $work $work/cells.txt]]
    list [format %.4f [dict get $figures inl_lsb]] [format %.4f [dict get [mismatch::linearity $currents] inl_lsb]]
} -result {0.3978 0.3978}

test model-3 {a 7-unit thermometer cell in one half reads half an LSB of DNL} -body {
    mismatch::write_cells $work/cells.txt [mismatch::currents [ideal_log {p_t5 7e-4}]]
    format %.2f [dict get [model_tables::figures [mismatch::model_table $work $work/cells.txt]] dnl_lsb]
} -result 0.50

file delete -force $work
cleanupTests
