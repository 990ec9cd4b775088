# Record of the rows run on the extracted array

set here [file dirname [file normalize [info script]]]
source [file join $here datasheet_plots.tcl]
source [file join $here run_rate.tcl]

namespace eval extracted_rows {}

# Return the rows of one bench's run folder, each a dict with bench, row, where, value, unit,
# cpu_s and simulated_ns
# signoff sim exits 1 both for a failed run and for a row that misses its limit. A failed run
# writes no row, so the row named must be there. A row on the schematic fails too, because the
# record is of the extraction alone, which signoff calls configured in a configuration of kind
# models and layout in the others.
proc extracted_rows::bench {folder bench row} {
    set values [file join $folder $bench spec values.csv]
    if {![file readable $values]} {
        error "$bench: no values file $values"
    }
    set logs [glob -nocomplain -type f [file join $folder $bench spec $bench * run.log]]
    if {[llength $logs] != 1} {
        error "$bench: [llength $logs] run logs in [file join $folder $bench spec $bench], not one"
    }
    set rate [run_rate [lindex $logs 0]]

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
        lassign [datasheet::csv_fields $line] name where value unit netlist
        if {$netlist ni {configured layout}} {
            error "$bench: row $name ran on the $netlist netlist, not on the extracted array"
        }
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
