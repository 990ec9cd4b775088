# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts datasheet_plots.tcl]
set cases [file join $root tests cases]

test datasheet-1 {values come back in temperature order at their own corner} -body {
    set records [datasheet::values [file join $cases values_pout.csv]]
    list [datasheet::over_temperature $records pout_full tt] [datasheet::over_temperature $records pout_full ss]
} -result {{-40 8.07 27 8.33 85 8.31} {27 6.40}}

test datasheet-2 {a row without temperature is read with an empty one} -body {
    set records [datasheet::values [file join $cases values_pout.csv]]
    dict get [lindex $records end] temp
} -result {}

test datasheet-3 {a value that is no number fails} -body {
    datasheet::values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*value 'eight' of pout_full is not a number}

test datasheet-4 {a missing values file fails} -body {
    datasheet::values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no such values file}

test datasheet-5 {ticks cover the range in round steps, in either order} -body {
    list [plot::ticks 5.79 10.25] [plot::ticks 85 -40]
} -result {{5.0 6.0 7.0 8.0 9.0 10.0 11.0} {-50.0 -25.0 0.0 25.0 50.0 75.0 100.0}}

test datasheet-6 {a range that is no number fails} -body {
    plot::ticks low 3
} -returnCodes error -match glob -result {*not numeric}

test datasheet-7 {the table gives each row its values by corner and temperature, and the range over samples} -body {
    set path [file join $cases values_pout.csv]
    set lines [split [datasheet::table [datasheet::values $path] [datasheet::units $path]] \n]
    lrange $lines 2 end
} -result {{| pout_full (dBm) | schematic | 8.07 / 8.33 / 8.31 | 6.4 |  |} {| pdc_full (mW) | schematic | 45.1 |  |  |} {| inl_mismatch (LSB) | schematic | 0.1062 to 0.2157 over 2 samples |  |  |} {| fullscale_spread | schematic | 0.0374 |  |  |}}

test datasheet-8 {a quoted field keeps its commas, and an open quote fails} -body {
    list [datasheet::csv_fields {a,"b, c",d}] [catch {datasheet::csv_fields {a,"b}}]
} -result {{a {b, c} d} 1}

cleanupTests
