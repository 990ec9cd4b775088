# Plots of the datasheet

set here [file dirname [file normalize [info script]]]
source [file join $here lib plot.tcl]
source [file join $here inl.tcl]
source [file join $here wakeup.tcl]
source [file join $here qam.tcl]

namespace eval datasheet {
    variable colours {tt #0050ff ss #00a000 ff #c07000}
    variable carrier 0.9e9
}

# Read signoff's values.csv into a list of dicts with row, corner, temp, value and netlist
proc datasheet::values {path} {
    if {![file readable $path]} {
        error "$path: no such values file"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^(\w+)(?: temp=(-?[0-9.]+))?(?: sample (\d+)|, .* of (\d+) samples)?$} $where -> corner temp sample samples]} {
            error "$path: cannot read the conditions '$where'"
        }
        if {![string is double -strict $value]} {
            error "$path: value '$value' of $row is not a number"
        }
        lappend records [dict create row $row corner $corner temp $temp sample $sample value $value netlist $netlist]
    }
    return $records
}

# Split one CSV line, with double quotes around fields that hold commas
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach character [split $line ""] {
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "unbalanced quotes in '$line'"
    }
    lappend fields $field
    return $fields
}

# Return temperature and value pairs of one row at one corner, in temperature order
proc datasheet::over_temperature {records row corner} {
    set pairs {}
    foreach record $records {
        if {[dict get $record row] eq $row && [dict get $record corner] eq $corner && [dict get $record temp] ne ""} {
            lappend pairs [list [dict get $record temp] [dict get $record value]]
        }
    }
    set points {}
    foreach pair [lsort -real -index 0 $pairs] {
        lappend points {*}$pair
    }
    return $points
}

# Return a Markdown table of every row with its values at tt, ss and ff
# Values at several temperatures are given in temperature order, separated by slashes.
proc datasheet::table {records units} {
    set rows {}
    foreach record $records {
        set row [dict get $record row]
        if {$row ni $rows} {
            lappend rows $row
        }
    }
    set lines [list "| Row | Netlist | tt | ss | ff |" "|---|---|---|---|---|"]
    foreach row $rows {
        set cells {}
        set netlists {}
        foreach corner {tt ss ff} {
            set pairs {}
            set sampled {}
            foreach record $records {
                if {[dict get $record row] eq $row && [dict get $record corner] eq $corner} {
                    set temp [dict get $record temp]
                    if {[dict get $record sample] ne ""} {
                        lappend sampled [dict get $record value]
                    } else {
                        lappend pairs [list [expr {$temp eq "" ? 1e9 : $temp}] [format %.4g [dict get $record value]]]
                    }
                    if {[dict get $record netlist] ni $netlists} {
                        lappend netlists [dict get $record netlist]
                    }
                }
            }
            set values {}
            foreach pair [lsort -real -index 0 $pairs] {
                lappend values [lindex $pair 1]
            }
            if {[llength $sampled]} {
                lappend values [format "%.4g to %.4g over %d samples" [tcl::mathfunc::min {*}$sampled] [tcl::mathfunc::max {*}$sampled] [llength $sampled]]
            }
            lappend cells [join $values " / "]
        }
        set unit [expr {[dict exists $units $row] ? " [dict get $units $row]" : ""}]
        lappend lines "| $row$unit | [join $netlists {, }] | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Return the unit of each row
proc datasheet::units {path} {
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set units [dict create]
    foreach line $lines {
        lassign [csv_fields $line] row where value unit
        if {$unit ne ""} {
            dict set units $row ($unit)
        }
    }
    return $units
}

# Return the run folder of a bench at a corner, or "" if it did not run
proc datasheet::folder {run bench corner} {
    foreach candidate [list [file join $run spec $bench $corner] [file join $run spec $bench ${corner}_temp_-40]] {
        if {[file isdirectory $candidate]} {
            return $candidate
        }
    }
    return ""
}

# Plot the output power over temperature at each corner
proc datasheet::pout {records png} {
    variable colours
    set series {}
    foreach corner {tt ss ff} {
        set points [over_temperature $records pout_full $corner]
        if {[llength $points]} {
            lappend series [dict create name $corner colour [dict get $colours $corner] points $points]
        }
    }
    if {![llength $series]} {
        error "no pout_full values"
    }
    plot::chart $png "Full-code output power into 50 ohm" "Temperature (C)" "Output power (dBm)" $series {{8 "8 dBm minimum"}}
}

# Plot the residual of each code from the best-fit line
proc datasheet::inl {run codes png} {
    variable colours
    variable carrier
    set series {}
    foreach corner {tt ss ff} {
        set folder [folder $run inl $corner]
        if {$folder eq ""} {
            continue
        }
        set pairs [inl::pairs [file join $folder inl.txt] $codes $carrier]
        lassign [inl::line $pairs] slope offset
        set points {}
        foreach pair $pairs {
            lassign $pair code value
            lappend points $code [expr {($value - $offset - $slope * $code) / $slope}]
        }
        lappend series [dict create name $corner colour [dict get $colours $corner] points $points]
    }
    if {![llength $series]} {
        error "no linearity runs in $run"
    }
    plot::chart $png "Amplitude INL against the best-fit line" "Code" "Residual (LSB)" $series {{2 "+2 LSB"} {-2 "-2 LSB"}}
}

# Plot the spectrum around the carrier in 10 MHz bins over the coherent window
proc datasheet::spurs {run corner png} {
    variable carrier
    set series {}
    foreach bench {ripple18 ripple33} name {"50 mV on VDD18" "50 mV on VDD33"} colour {#0050ff #c07000} {
        set folder [folder $run $bench $corner]
        if {$folder eq ""} {
            continue
        }
        set columns [waves::read [file join $folder $bench.txt]]
        set times [waves::column $columns time]
        set output [waves::column $columns v(rfout)]
        set stop 155e-9
        set reference [inl::amplitude $times $output $carrier [expr {$carrier * 100e-9}] $stop]
        set points {}
        for {set bin -5} {$bin <= 5} {incr bin} {
            set frequency [expr {$carrier + $bin * 10e6}]
            set amplitude [inl::amplitude $times $output $frequency [expr {$frequency * 100e-9}] $stop]
            lappend points [expr {$bin * 10}] [expr {20 * log10(max($amplitude, 1e-12) / $reference)}]
        }
        lappend series [dict create name $name colour $colour points $points line 0]
    }
    if {![llength $series]} {
        error "no ripple runs at $corner in $run"
    }
    plot::chart $png "Output spectrum with 10 MHz supply ripple, code 64, $corner" "Offset from 0.9 GHz (MHz)" "Level (dBc)" $series {{-45 "-45 dBc maximum"}}
}

# Plot the output envelope after power-down release
proc datasheet::wakeup {run png} {
    variable colours
    variable carrier
    set series {}
    foreach corner {tt ss ff} {
        set folder [folder $run wakeup $corner]
        if {$folder eq ""} {
            continue
        }
        set columns [waves::read [file join $folder wakeup.txt]]
        set times [waves::column $columns time]
        set output [waves::column $columns v(rfout)]
        set period [expr {1.0 / $carrier}]
        set points {}
        for {set stop [expr {[lindex $times 0] + 4 * $period}]} {$stop <= [lindex $times end]} {set stop [expr {$stop + 4 * $period}]} {
            lappend points [expr {$stop * 1e9}] [inl::amplitude $times $output $carrier 4 $stop]
        }
        lappend series [dict create name $corner colour [dict get $colours $corner] points $points markers 0]
    }
    if {![llength $series]} {
        error "no wake-up runs in $run"
    }
    plot::chart $png "Output amplitude after power-down release" "Time (ns)" "Carrier amplitude at 50 ohm (V)" $series
}

# Plot the received 64-QAM symbols of the model bench at a corner, scaled onto the sent grid
proc datasheet::constellation {run corner png} {
    set path [file join [folder $run model $corner] qam.response]
    if {![file readable $path]} {
        error "$path: no model response"
    }
    set handle [open $path]
    set real {}
    set imag {}
    foreach line [split [string trim [read $handle]] \n] {
        if {[llength $line] != 3} {
            close $handle
            error "$path: cannot read '$line'"
        }
        lassign $line voltage amplitude phase
        lappend real [expr {$amplitude * cos($phase)}]
        lappend imag [expr {$amplitude * sin($phase)}]
    }
    close $handle

    # Use the symbols, filter and edges of the model bench
    set samples 15
    set symbols [qam::symbols 1 2000]
    set taps [qam::rrc [expr {1 / 3.0}] $samples 32]
    set received [qam::matched $real $imag $taps $samples [llength $symbols]]
    set sent [lrange $symbols 64 end-64]
    set received [lrange $received 64 end-64]

    # Take out the best complex gain, as the EVM does
    lassign [qam::best_gain $sent $received] gainReal gainImag
    set gain [expr {$gainReal ** 2 + $gainImag ** 2}]
    set points {}
    foreach r $received {
        lassign $r rr ri
        lappend points [expr {($rr * $gainReal + $ri * $gainImag) / $gain}] [expr {($ri * $gainReal - $rr * $gainImag) / $gain}]
    }
    set ideal {}
    foreach a [lsort -unique $sent] {
        lappend ideal {*}$a
    }
    set error [expr {20 * log10([qam::evm $sent $received])}]
    plot::chart $png [format "64-QAM through the model, %s tables, EVM %.1f dB" $corner $error] "In-phase" "Quadrature" \
        [list [dict create name "ideal" colour #c00000 points $ideal line 0] [dict create name "received" colour #0050ff points $points line 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv run output array
    if {$run eq "" || $output eq ""} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl SIGNOFF_RUN_FOLDER OUTPUT_FOLDER ?ARRAY_RUN_FOLDER?"
        exit 2
    }
    file mkdir $output
    set root [file dirname $here]
    puts "reading [file join $run spec values.csv]"
    set records [datasheet::values [file join $run spec values.csv]]
    puts "writing [datasheet::pout $records [file join $output pout.png]]"
    puts "writing [datasheet::inl $run [file join $root benches vectors inl.codes] [file join $output inl.png]]"
    puts "writing [datasheet::spurs $run tt [file join $output spurs.png]]"
    puts "writing [datasheet::wakeup $run [file join $output wakeup.png]]"
    puts "writing [datasheet::constellation $run ss [file join $output constellation.png]]"
    set units [datasheet::units [file join $run spec values.csv]]
    set sources [list [file join $run spec values.csv]]

    # Add the rows of the drawn array's own sign-off
    if {$array ne ""} {
        puts "reading [file join $array spec values.csv]"
        lappend records {*}[datasheet::values [file join $array spec values.csv]]
        set units [dict merge $units [datasheet::units [file join $array spec values.csv]]]
        lappend sources [file join $array spec values.csv]
    }
    set handle [open [file join $output results.md] w]
    puts $handle "<!-- generated by scripts/datasheet_plots.tcl from [join $sources { and }] -->"
    puts $handle [datasheet::table $records $units]
    close $handle
    puts "writing [file join $output results.md]"
}
