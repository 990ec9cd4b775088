# Record of the rows run on the extracted array

set here [file dirname [file normalize [info script]]]
source [file join $here datasheet_plots.tcl]
source [file join $here run_rate.tcl]

namespace eval extracted_rows {}

# Return the form of dpa_array in a run's netlist, extracted when its subcircuit holds kit
# devices and no site or cell
proc extracted_rows::array_form {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -lineanchor {^\.subckt dpa_array\s.*?^\.ends} $text body]} {
        error "$path: no subcircuit dpa_array"
    }
    if {[regexp -nocase -line {^x.*\s(dpa_site|dpa_cell)(\s|$)} $body]} {
        return schematic
    }
    if {![regexp -nocase {sky130_fd_pr__} $body]} {
        error "$path: dpa_array holds neither cells nor kit devices"
    }
    return extracted
}

# Return the rows of one bench's run folder, each a dict with bench, row, where, value, unit,
# cpu_s and simulated_ns
# signoff sim exits 1 both for a failed run and for a row that misses its limit. A failed run
# writes no row, so the row named must be there. signoff labels every row schematic while a
# leaf cell has no layout, so the array's form is read from the run's netlist, and a run on the
# schematic array fails.
proc extracted_rows::bench {folder bench row} {
    set values [file join $folder $bench spec values.csv]
    if {![file readable $values]} {
        error "$bench: no values file $values"
    }
    set runs [glob -nocomplain -type d [file join $folder $bench spec $bench *]]
    if {[llength $runs] != 1} {
        error "$bench: [llength $runs] run folders in [file join $folder $bench spec $bench], not one"
    }
    set run [lindex $runs 0]
    if {[array_form [file join $run cells.spice]] ne "extracted"} {
        error "$bench: the run holds the schematic array"
    }
    set rate [run_rate [file join $run run.log]]

    # Check the numbers, then read each row with its unit
    set handle [open $values]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set records [datasheet::values $values]
    if {[llength $records] == 0} {
        error "$bench: no rows in $values"
    }
    set rows {}
    set found 0
    foreach line $lines {
        lassign [datasheet::csv_fields $line] name where value unit
        lappend rows [dict create bench $bench row $name where $where value $value unit $unit \
            cpu_s [dict get $rate cpu_s] simulated_ns [dict get $rate simulated_ns]]
        if {$name eq $row} {
            set found 1
        }
    }
    if {!$found} {
        error "$bench: no row $row in $values"
    }
    return $rows
}

# Return the text of the record of the runs in the folder, on the commit given, from a list
# of bench:row pairs
proc extracted_rows::record {folder commit benches} {
    if {![regexp {^[0-9a-f]{7,40}(\+)?$} $commit]} {
        error "'$commit' is not a commit"
    }
    if {[llength $benches] == 0} {
        error "no benches"
    }
    set lines [list "Rows on the extracted array at tt, commit $commit" ""]
    lappend lines [format "%-10s %-24s %-14s %12s %-5s %9s %13s %12s" bench row where value unit cpu_s simulated_ns cpu_s_per_ns]
    foreach pair $benches {
        if {![regexp {^(\w+):(\w+)$} $pair -> bench row]} {
            error "'$pair' is not a bench and a row"
        }
        foreach record [bench $folder $bench $row] {
            dict with record {
                lappend lines [format "%-10s %-24s %-14s %12s %-5s %9.1f %13.2f %12.2f" \
                    $bench $row $where $value $unit $cpu_s $simulated_ns [expr {$cpu_s / $simulated_ns}]]
            }
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/extracted_rows.tcl FOLDER COMMIT BENCH:ROW ..."
        exit 1
    }
    lassign $argv folder commit
    puts stderr "reading [join [lrange $argv 2 end] {, }] in $folder"
    if {[catch {extracted_rows::record $folder $commit [lrange $argv 2 end]} text]} {
        puts stderr "error: $text"
        exit 1
    }
    puts $text
}
