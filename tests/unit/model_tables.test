# Model table maker tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts model_tables.tcl]
set cases [file join $root tests cases]

set frequency 0.9e9
set period [expr {1 / $frequency}]
set hold [expr {2 * $period}]
set start 50.19e-9

# Return the step times of a staircase that starts at start
proc step_times {{count 128}} {
    global start hold
    set edges {}
    for {set code 1} {$code <= $count} {incr code} {
        lappend edges [expr {$start + $code * $hold}]
    }
    return $edges
}

# Return the LSB enable of the staircase sampled every 20 ps
proc enable_wave {edges stop} {
    set times {}
    set values {}
    set level 0.0
    set next 0
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 20e-12}]} {
        while {$next < [llength $edges] && [lindex $edges $next] <= $time} {
            set level [expr {1.8 - $level}]
            incr next
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# Write a staircase record: code k holds amplitude 20 mV times k and phase 0.5 + 0.002 k from
# half a period after its step, as a cell stores its enable
proc write_record {path} {
    global start hold period frequency
    set edges [step_times]
    set stop [expr {$start + 128.5 * $hold}]
    lassign [enable_wave $edges $stop] times enable
    set handle [open $path w]
    puts $handle " time v(outp) v(outn) v(vdrv) v(vcas) v(ensl0)"
    set omega [expr {2 * 3.14159265358979 * $frequency}]
    foreach time $times level $enable {
        set code [expr {int(floor(($time - $start - $period / 2) / $hold))}]
        set code [expr {max(0, min(127, $code))}]
        set value [expr {0.02 * $code * sin($omega * $time + 0.5 + 0.002 * $code)}]
        puts $handle [format "%.9e %.6e %.6e %.6e %.6e %.3e" $time [expr {3.3 + $value / 2}] [expr {3.3 - $value / 2}] 1.6 2.5 $level]
    }
    close $handle
}

puts "model table tests: writing a synthetic staircase record"
set record [file join [temporaryDirectory] staircase_test.txt]
write_record $record

test deck-1 {the header and netlist follow the title and relative includes become absolute} -body {
    set lines [split [model_tables::deck $cases/model_deck.sp /run/header.spice /run/cells.spice] \n]
    lrange $lines 0 4
} -result [list {dubhe-polar deck for the include test} {.include "/run/header.spice"} {.include "/run/cells.spice"} ".include \"[file join $root tests cases lib balun.spice]\"" {.include "/opt/absolute/models.spice"}]

test deck-2 {a missing deck fails} -body {
    model_tables::deck $cases/no_such_deck.sp h n
} -returnCodes error -result "$cases/no_such_deck.sp: no such deck"

test steps-1 {128 evenly spaced steps are found} -body {
    set edges [step_times]
    lassign [enable_wave $edges [expr {$start + 129 * $hold}]] times values
    set found [model_tables::steps $times $values]
    list [llength $found] [format %.3f [expr {([lindex $found end] - [lindex $found 0]) / 127 * 1e9}]]
} -result {128 2.222}

test steps-2 {a staircase one step short fails} -body {
    set edges [step_times 127]
    lassign [enable_wave $edges [expr {$start + 129 * $hold}]] times values
    model_tables::steps $times $values
} -returnCodes error -result {the LSB enable changes 127 times, not 128}

test steps-3 {a missing step in the middle fails} -body {
    set edges [lreplace [step_times 129] 60 60]
    lassign [enable_wave $edges [expr {$start + 130 * $hold}]] times values
    model_tables::steps $times $values
} -returnCodes error -match glob -result {the code steps are not evenly spaced*}

test record-1 {the staircase record gives each code its amplitude and phase} -body {
    set result [model_tables::from_record $record]
    set table [dict get $result table]
    lmap code {1 8 100 127} {
        lassign [lindex $table $code] index amplitude phase
        format "%d %.3f %.3f" $index $amplitude $phase
    }
} -result {{1 0.020 0.502} {8 0.160 0.516} {100 2.000 0.700} {127 2.540 0.754}}

test record-2 {flat bias nodes give no span} -body {
    set result [model_tables::from_record $record]
    dict for {name value} [dict get $result settling] {
        dict set result settling $name [format %.3f $value]
    }
    dict get $result settling
} -result {vdrv_span_mv 0.000 vdrv_step_mv 0.000 vcas_span_mv 0.000 vcas_step_mv 0.000}

test means-1 {a ramp of 1 V a nanosecond averages to its middle over the last period and the one before} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend times [expr {$index * 10e-12}]
        lappend values [expr {$index * 0.01}]
    }
    set windows [list [list 5 5e-9]]
    list [format %.4f [lindex [model_tables::means $times $values $frequency $windows] 0]] \
        [format %.4f [lindex [model_tables::means $times $values $frequency $windows 1] 0]]
} -result [list [format %.4f [expr {5 - 0.5e9 * $period}]] [format %.4f [expr {5 - 1.5e9 * $period}]]]

test means-2 {a window before the record fails} -body {
    model_tables::means {0 1e-9 2e-9} {0 0 0} $frequency {{0 1e-9}}
} -returnCodes error -result {no samples cover code 0}

test record-3 {a garbled record fails} -body {
    model_tables::from_record $cases/staircase_garbled.txt
} -returnCodes error -match glob -result {*v(outn) holds 'nan'}

# Return a table of unit cells, with the weights given for thermometer cells, two halves of one unit a code
proc unit_table {{weights {}} {phases {}}} {
    set table {}
    for {set code 0} {$code < 128} {incr code} {
        set units [expr {2 * $code}]
        dict for {cell weight} $weights {
            if {$cell < ($code >> 3)} {
                set units [expr {$units + $weight - 8}]
            }
        }
        set phase [expr {[dict exists $phases $code] ? [dict get $phases $code] : 0.3}]
        lappend table [list $code [expr {0.01 * $units}] $phase]
    }
    return $table
}

test figures-1 {an ideal table has no INL, DNL or AM-PM} -body {
    dict map {name value} [model_tables::figures [unit_table]] {format %.3f $value}
} -result {inl_lsb 0.000 dnl_lsb 0.000 ampm_deg 0.000}

test figures-2 {a 7-unit thermometer cell 0 reads half an LSB of DNL} -body {
    format %.2f [dict get [model_tables::figures [unit_table {0 7}]] dnl_lsb]
} -result 0.50

test figures-3 {the worse of two weak cells sets the DNL, in either order} -body {
    list [format %.2f [dict get [model_tables::figures [unit_table {2 7 12 6}]] dnl_lsb]] \
        [format %.2f [dict get [model_tables::figures [unit_table {2 6 12 7}]] dnl_lsb]]
} -result {1.00 1.00}

test figures-4 {AM-PM is the phase span over codes 8 to 127, in either order} -body {
    list [format %.2f [dict get [model_tables::figures [unit_table {} {20 0.3349 120 0.2651}]] ampm_deg]] \
        [format %.2f [dict get [model_tables::figures [unit_table {} {20 0.2651 120 0.3349 3 1.0}]] ampm_deg]]
} -result {4.00 4.00}

file delete $record
cleanupTests
