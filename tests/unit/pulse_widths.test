# Cell timing measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts pulse_widths.tcl]
set cases [file join $root tests cases]

# Read one figure of a case, rounded
proc figure {name file {digits 2}} {
    set result [pulse_widths [file join $::cases $file] 0]
    return [format %.${digits}f [dict get $result $name]]
}

# Helpers on known values
test average-1 {a ramp from 0 to 1 averages 0.5, and its last quarter 0.875} -body {
    list [cell_timing::average {0 1 2} {0 0.5 1} 0 2] [cell_timing::average {0 1 2} {0 0.5 1} 1.5 2]
} -result {0.5 0.875}

test average-2 {a window outside the record fails} -body {
    cell_timing::average {0 1 2} {0 0.5 1} 1 3
} -returnCodes error -match glob -result {*outside the record}

test fit-1 {times on a line with every third point 0.3 late give a step of 0.3, and the sign follows} -body {
    list [format %.3f [cell_timing::step_fit {0 1 2.3 3 4 5.3 6 7 8.3} {0 0 1 0 0 1 0 0 1}]] \
        [format %.3f [cell_timing::step_fit {0 1 1.7 3 4 4.7 6 7 7.7} {0 0 1 0 0 1 0 0 1}]]
} -result {0.300 -0.300}

test fit-2 {flags that are all equal cannot give a step} -body {
    cell_timing::step_fit {0 1 2 3} {1 1 1 1}
} -returnCodes error -match glob -result {*cannot be told apart}

test spread-1 {spread of unequal values in both orders} -body {
    list [cell_timing::spread {3 1 2}] [cell_timing::spread {1 2 3}]
} -result {2 2}

# Whole records with known answers
test even-1 {an even record: ratios of 1, no spread, 40 % duty, 10 ps delay, 1.5 mA} -body {
    set result [pulse_widths [file join $cases cell_even.txt] 0]
    set figures {}
    foreach name {min_pulse_ratio max_pulse_ratio centre_spread_ps width_spread_ps duty_pct gate_delay_ps rail_ma
                  load_shift_ps rail_step_ua g1_drift_mv} {
        lappend figures [format %.2f [dict get $result $name]]
    }
    set figures
} -result {1.00 1.00 0.00 0.00 40.00 10.00 1.50 0.00 0.00 0.00}

test spread-2 {centres 10 to 16 ps and widths 395 to 400 ps give spreads of 6 and 5 ps} -body {
    list [figure centre_spread_ps cell_skewed.txt] [figure width_spread_ps cell_skewed.txt]
} -result {6.00 5.00}

test spread-3 {the same spreads with the weights in the other order} -body {
    list [figure centre_spread_ps cell_skewed_reversed.txt] [figure width_spread_ps cell_skewed_reversed.txt]
} -result {6.00 5.00}

test spread-4 {the gate delay is read from the 8-unit cell, late being positive} -body {
    list [figure gate_delay_ps cell_skewed.txt] [figure gate_delay_ps cell_skewed_reversed.txt]
} -result {10.00 16.00}

test runt-1 {a runt early in the record is found} -body {
    figure min_pulse_ratio cell_runt_early.txt
} -result 0.40

test runt-2 {a runt late in the record is found} -body {
    figure min_pulse_ratio cell_runt_late.txt
} -result 0.40

test long-1 {a stretched pulse raises the longest ratio only} -body {
    list [figure min_pulse_ratio cell_long.txt] [figure max_pulse_ratio cell_long.txt]
} -result {1.00 1.60}

test load-1 {a carrier 4 ps late and 20 uA more current while the swept cells are on read as +4 ps and +20 uA} -body {
    list [figure load_shift_ps cell_loaded.txt] [figure rail_step_ua cell_loaded.txt 0]
} -result {4.00 20}

test rail-1 {current drawn in the cycles before each enable change is left out of the rail but not of the sweep average} -body {
    list [figure rail_ma cell_toggle.txt] [figure sweep_rail_ma cell_toggle.txt] [figure rail_step_ua cell_toggle.txt 0]
} -result {1.50 1.55 0}

test drift-1 {a bias rising 30 mV over 20 ns moves 22.5 mV between the first and last 5 ns} -body {
    figure g1_drift_mv cell_drift.txt
} -result 22.50

# Missing and garbled input
test input-1 {a missing file fails} -body {
    pulse_widths [file join $cases no_such_file.txt] 0
} -returnCodes error -match glob -result {*no such waveform file}

test input-2 {a garbled number fails} -body {
    pulse_widths [file join $cases cell_garbled.txt] 0
} -returnCodes error -match glob -result {*is not a number}

test input-3 {a missing gate vector fails} -body {
    pulse_widths [file join $cases cell_no_gate.txt] 0
} -returnCodes error -match glob -result {*no vector v(xcell2.g)*}

test input-4 {a record that ends before the settle time fails} -body {
    pulse_widths [file join $cases cell_even.txt] 100e-9
} -returnCodes error -match glob -result {*before the settle time}

cleanupTests
