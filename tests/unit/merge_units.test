# Merge of parallel units tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts merge_units.tcl]
set cases [file join $root tests cases]

# Merge a case and return its device lines
proc merged {name} {
    global cases
    set output [makeFile {} $name.merged]
    set counts [merge_units::run [file join $cases $name.spice] $output]
    set handle [open $output]
    set lines [lsearch -all -inline -regexp [split [read $handle] \n] {^X}]
    close $handle
    return [list $counts $lines]
}

test merge-1 {a unit drawn the other way round merges with its twin, a wider device stays apart} -body {
    lassign [merged merge_units] counts lines
    list $counts [llength $lines] [lindex $lines 0]
} -result {{6 4} 4 {X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 m=2}}

test merge-2 {unequal drain and source areas merge only when they swap with their nets} -body {
    lassign [merged merge_units] counts lines
    lrange $lines 2 3
} -result {{X3 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.2436 ps=2.26 w=0.42 l=0.15 m=2} {X5 VSS A B VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.2436 ps=2.26 w=0.42 l=0.15}}

test merge-3 {capacitors and the subcircuit lines are kept} -body {
    set output [makeFile {} kept.merged]
    merge_units::run [file join $cases merge_units.spice] $output
    set handle [open $output]
    set text [read $handle]
    close $handle
    list [regexp {\nCw0 A B 1.5e-15\n} $text] [regexp {\.subckt pair A B VSS} $text] [regexp {\.ends pair} $text]
} -result {1 1 1}

test merge-4 {a device line with an unreadable size fails} -body {
    merge_units::run [file join $cases merge_units_garbled.spice] [makeFile {} garbled.merged]
} -returnCodes error -match glob -result {cannot read 'l'*}

test merge-5 {a missing netlist fails} -body {
    merge_units::run /nonexistent/dpa_array.spice [makeFile {} missing.merged]
} -returnCodes error -match glob -result {*no such netlist}

cleanupTests
