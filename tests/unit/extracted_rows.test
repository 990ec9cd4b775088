# Record of the rows on the extracted array

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts extracted_rows.tcl]
set cases [file join $root tests cases extracted_rows]

# Return the fields of the record line that starts with a bench and row
proc record_line {text bench row} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $bench && [lindex $line 1] eq $row} {
            return [regsub -all {\s+} $line " "]
        }
    }
    error "no line for $bench $row"
}

test rows-1 {the output power run gives its two rows with 794.5 s over 79.45 ns} -body {
    set rows [extracted_rows::bench $cases pout pout_full]
    list [llength $rows] [dict get [lindex $rows 0] row] [dict get [lindex $rows 0] value] \
        [dict get [lindex $rows 1] unit] [dict get [lindex $rows 0] cpu_s] [expr {[dict get [lindex $rows 0] simulated_ns] == 79.45}]
} -result {2 pout_full -2.5 mW 794.5 1}

test record-1 {the record names the commit and gives 10 and 20 CPU s per ns} -body {
    set text [extracted_rows::record $cases 0d8643d {pout:pout_full inl:inl}]
    list [lindex [split $text \n] 0] [record_line $text pout pout_full] [record_line $text inl inl]
} -result {{Rows on the extracted array at tt, commit 0d8643d} {pout pout_full tt temp=27 -2.5 dBm 794.5 79.45 10.00} {inl inl tt 1.25 LSB 7260.0 363.00 20.00}}

test record-2 {the benches are recorded in the order given} -body {
    set text [extracted_rows::record $cases 0d8643d {inl:inl pout:pout_full}]
    lmap line [lrange [split $text \n] 3 end] {lindex $line 0}
} -result {inl pout pout}

test record-3 {a commit with local changes is marked} -body {
    lindex [split [extracted_rows::record $cases 0d8643d+ pout:pout_full] \n] 0
} -result {Rows on the extracted array at tt, commit 0d8643d+}

test form-1 {a flat array is extracted, and a site in a later subcircuit is not read} -body {
    extracted_rows::array_form [file join $cases pout spec pout tt_temp_27.0 cells.spice]
} -result extracted

test form-2 {an array of sites and cells is the schematic} -body {
    extracted_rows::array_form [file join $cases schematic spec schematic tt cells.spice]
} -result schematic

test fail-1 {a run on the schematic array fails} -body {
    extracted_rows::bench $cases schematic spur_vdd18
} -returnCodes error -result {schematic: the run holds the schematic array}

test fail-2 {a value that is not a number fails} -body {
    extracted_rows::bench $cases garbled spur_vdd33
} -returnCodes error -match glob -result {*not a number}

test fail-3 {a run without its log fails} -body {
    extracted_rows::bench $cases no_log spur_vdd33
} -returnCodes error -match glob -result {*no such log}

test fail-4 {a bench that did not run fails} -body {
    extracted_rows::record $cases 0d8643d {pout:pout_full ripple18:spur_vdd18}
} -returnCodes error -match glob -result {ripple18: no values file*}

test fail-5 {a word in place of the commit fails} -body {
    extracted_rows::record $cases main pout:pout_full
} -returnCodes error -result {'main' is not a commit}

test fail-6 {a run without the row named fails, as a failed run writes none} -body {
    extracted_rows::bench $cases pout drain_peak
} -returnCodes error -match glob -result {pout: no row drain_peak in *}

test fail-7 {a bench without its row fails} -body {
    extracted_rows::record $cases 0d8643d pout
} -returnCodes error -result {'pout' is not a bench and a row}

test fail-8 {a netlist without the array fails} -body {
    extracted_rows::bench $cases no_array spur_vdd33
} -returnCodes error -match glob -result {*no subcircuit dpa_array}

test fail-9 {a bench without its run folder fails} -body {
    extracted_rows::bench $cases no_run spur_vdd33
} -returnCodes error -match glob -result {no_run: 0 run folders in *}

cleanupTests
