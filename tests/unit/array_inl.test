# Array linearity measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts array_inl.tcl]

set clock [expr {1.0 / 112.5e6}]

# Write the codes and a 0.9 GHz output whose amplitude is millivolts per code, code k
# standing from k + 0.5 to k + 1.5 clocks, and return the two paths
proc write_case {name codes millivolts} {
    global clock
    set codesPath [makeFile [join $codes \n] $name.codes]
    set lines [list "time v(rfout)"]
    set stop [expr {([llength $codes] + 0.6) * $clock}]
    for {set time 0.0} {$time < $stop} {set time [expr {$time + 20e-12}]} {
        set index [expr {int(floor($time / $clock - 0.5))}]
        set amplitude 0.0
        if {$index >= 0 && $index < [llength $codes]} {
            set amplitude [expr {[lindex $millivolts $index] * 1e-3}]
        }
        lappend lines [format "%.6e %.6e" $time [expr {$amplitude * sin(2 * 3.14159265358979 * 0.9e9 * $time)}]]
    }
    return [list [makeFile [join $lines \n] $name.txt] $codesPath]
}

test run-1 {amplitudes in proportion to the code have no INL and give the LSB} -body {
    lassign [write_case straight {0 1 2 4 8 16} {0 8 16 32 64 128}] path codes
    set result [array_inl::run $path $codes $clock 0.9e9]
    list [format %.3f [dict get $result inl_lsb]] [format %.2f [dict get $result lsb_mv]]
} -result {0.000 8.00}

test run-2 {code 2 one LSB high is the worst code} -body {
    lassign [write_case low {0 1 2 4 8 16} {0 8 24 32 64 128}] path codes
    set result [array_inl::run $path $codes $clock 0.9e9]
    list [dict get $result worst_code] [format %.2f [dict get $result inl_lsb]]
} -result {2 0.79}

test run-3 {code 8 one LSB high is the worst code} -body {
    lassign [write_case high {0 1 2 4 8 16} {0 8 16 32 72 128}] path codes
    set result [array_inl::run $path $codes $clock 0.9e9]
    list [dict get $result worst_code] [format %.2f [dict get $result inl_lsb]]
} -result {8 0.78}

test run-4 {a record that ends before the last code fails} -body {
    lassign [write_case short {0 1 2 4 8 16} {0 8 16 32 64 128}] path codes
    set longer [makeFile [join {0 1 2 4 8 16 24} \n] longer.codes]
    array_inl::run $path $longer $clock 0.9e9
} -returnCodes error -match glob -result {no samples cover*}

test run-5 {a missing record fails} -body {
    array_inl::run /nonexistent/array.txt [makeFile 0 one.codes] $clock 0.9e9
} -returnCodes error -match glob -result {*no such waveform file}

cleanupTests
