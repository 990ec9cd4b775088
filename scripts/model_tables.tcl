# Per-code tables of the model

source [file join [file dirname [info script]] inl.tcl]

namespace eval model_tables {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable frequency 0.9e9
    variable codes 128
}

# Return a deck of the project with the signoff header and netlist after its title
# Relative include paths are made absolute, because the deck runs in another folder.
proc model_tables::deck {path header netlist} {
    if {![file readable $path]} {
        error "$path: no such deck"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set folder [file dirname [file normalize $path]]
    set text [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include \"[file normalize [file join $folder $file]]\""
        }
        lappend text $line
    }
    return [join $text \n]
}

# Run ngspice in the folder of a deck, where its records are written, and return its log text
proc model_tables::run_spice {deck log} {
    puts "running [file tail $deck]"
    set old [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck 2>@1} text]
    cd $old
    set handle [open $log w]
    puts $handle $text
    close $handle
    if {$failed} {
        error "ngspice failed on $deck (see $log)"
    }
    if {[regexp -line {^\s*Error.*$} $text message]} {
        error "ngspice: $message (see $log)"
    }
    return $text
}

# Return the times at which the code steps, from the rising and falling edges of the LSB enable
proc model_tables::steps {times enable} {
    set edges {}
    foreach crossing [waves::crossings $times $enable [waves::midlevel $enable]] {
        lappend edges [lindex $crossing 0]
    }
    variable codes
    if {[llength $edges] != $codes} {
        error "the LSB enable changes [llength $edges] times, not $codes"
    }
    set hold [expr {([lindex $edges end] - [lindex $edges 0]) / ($codes - 1)}]
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {abs($next - $previous - $hold) > 0.01 * $hold} {
            error "the code steps are not evenly spaced near [format %.3g $previous] s"
        }
    }
    return $edges
}

# Return the window of each code as {code stop}
# Code k holds from step k to step k + 1, and each cell stores its enable about half a period
# after a step. The last whole period before the next store is measured.
proc model_tables::windows {edges frequency} {
    set windows {}
    set code 0
    foreach edge $edges {
        lappend windows [list $code [expr {$edge + 0.5 / $frequency}]]
        incr code
    }
    return $windows
}

# Return the carrier phasor of each window as {code amplitude phase}
proc model_tables::phasors {times values frequency windows} {
    set period [expr {1.0 / $frequency}]
    set table {}
    set first 0
    set count [llength $times]
    foreach window $windows {
        lassign $window code stop
        set start [expr {$stop - $period}]
        while {$first + 1 < $count && [lindex $times [expr {$first + 1}]] <= $start} {
            incr first
        }
        set last $first
        while {$last + 1 < $count && [lindex $times $last] < $stop} {
            incr last
        }
        if {[lindex $times $first] > $start || [lindex $times $last] < $stop} {
            error "no samples cover code $code"
        }
        set phasor [inl::phasor [lrange $times $first $last] [lrange $values $first $last] $frequency 1 $stop]
        lappend table [list $code {*}$phasor]
    }
    return $table
}

# Return the mean of a waveform over one period in each window, or over the period shift earlier
proc model_tables::means {times values frequency windows {shift 0}} {
    set period [expr {1.0 / $frequency}]
    set means {}
    set first 0
    set count [llength $times]
    foreach window $windows {
        lassign $window code stop
        set stop [expr {$stop - $shift * $period}]
        set start [expr {$stop - $period}]
        while {$first + 1 < $count && [lindex $times [expr {$first + 1}]] <= $start} {
            incr first
        }
        set sum 0.0
        set span 0.0
        set index $first
        while {$index + 1 < $count && [lindex $times $index] < $stop} {
            set from [expr {max([lindex $times $index], $start)}]
            set to [expr {min([lindex $times [expr {$index + 1}]], $stop)}]
            if {$to > $from} {
                set sum [expr {$sum + ([lindex $values $index] + [lindex $values [expr {$index + 1}]]) / 2 * ($to - $from)}]
                set span [expr {$span + $to - $from}]
            }
            incr index
        }
        if {$span < 0.99 * $period} {
            error "no samples cover code $code"
        }
        lappend means [expr {$sum / $span}]
    }
    return $means
}

# Make the table of the differential drain voltage from a staircase record
proc model_tables::from_record {path} {
    variable frequency
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set positive [waves::column $columns v(outp)]
    set negative [waves::column $columns v(outn)]
    foreach name {v(outp) v(outn) v(vdrv) v(vcas) v(ensl0)} {
        foreach value [waves::column $columns $name] {
            if {[catch {expr {abs($value) > 1e3}} large] || $large} {
                error "$path: $name holds '$value'"
            }
        }
    }
    set differential [lmap plus $positive minus $negative {expr {$plus - $minus}}]
    set windows [windows [steps $times [waves::column $columns v(ensl0)]] $frequency]
    set table [phasors $times $differential $frequency $windows]

    # unwrap the phase from code to code
    set unwrapped {}
    set previous ""
    foreach row $table {
        lassign $row code amplitude phase
        if {$previous ne ""} {
            set phase [expr {$phase - 2 * 3.14159265358979 * round(($phase - $previous) / (2 * 3.14159265358979))}]
        }
        if {$code > 0} {
            set previous $phase
        }
        lappend unwrapped [list $code $amplitude $phase]
    }

    # bias nodes: span across the windows, and the largest change from the period before
    set settling [dict create]
    foreach node {vdrv vcas} {
        set values [waves::column $columns v($node)]
        set means [means $times $values $frequency $windows]
        set before [means $times $values $frequency $windows 1]
        set sorted [lsort -real $means]
        dict set settling ${node}_span_mv [expr {([lindex $sorted end] - [lindex $sorted 0]) * 1e3}]
        set step 0.0
        foreach now $means then $before {
            set step [expr {max($step, abs($now - $then))}]
        }
        dict set settling ${node}_step_mv [expr {$step * 1e3}]
    }
    return [dict create table $unwrapped settling $settling]
}

# Write a table as one line a code: code, amplitude in volts, phase in radians
proc model_tables::write {path table note} {
    set handle [open $path w]
    puts $handle "# $note"
    foreach row $table {
        lassign $row code amplitude phase
        puts $handle [format "%d %.6e %.6e" $code $amplitude $phase]
    }
    close $handle
}

# Return the static figures of a table: INL and DNL in LSB, and AM-PM over codes 8 to 127 in degrees
proc model_tables::figures {table} {
    set pairs {}
    foreach row $table {
        lassign $row code amplitude
        if {$code < 8 || $code % 8 == 0} {
            lappend pairs [list $code $amplitude]
        }
    }
    set linearity [inl::worst $pairs]
    set lsb [expr {[dict get $linearity lsb_mv] * 1e-3}]
    set dnl 0.0
    set previous ""
    foreach row $table {
        set amplitude [lindex $row 1]
        if {$previous ne ""} {
            set dnl [expr {max($dnl, abs(($amplitude - $previous) / $lsb - 1))}]
        }
        set previous $amplitude
    }
    set phases [lmap row [lrange $table 8 end] {lindex $row 2}]
    set sorted [lsort -real $phases]
    set ampm [expr {([lindex $sorted end] - [lindex $sorted 0]) * 180 / 3.14159265358979}]
    return [dict create inl_lsb [dict get $linearity inl_lsb] dnl_lsb $dnl ampm_deg $ampm]
}

# Simulate the staircase and write the table, returning its figures
proc model_tables::make {folder header netlist table} {
    variable root
    set deck [file join $folder model_tables.sp]
    set handle [open $deck w]
    puts $handle [deck [file join $root benches model_tables.sp] $header $netlist]
    close $handle
    set log [file join $folder model_tables.log]
    set text [run_spice $deck $log]
    set old [pwd]
    cd $folder
    set failed [catch {from_record staircase.txt} result]
    cd $old
    if {$failed} {
        error $result
    }
    write $table [dict get $result table] "dubhe-polar model table from [file tail $deck]"
    set figures [dict merge [figures [dict get $result table]] [dict get $result settling]]
    if {[regexp -line {^simulated_ns\s*=\s*(\S+)} $text -> value]} {
        dict set figures simulated_ns $value
    }
    if {[regexp -line {^Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> value]} {
        dict set figures cpu_s $value
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "error: $name is not set; run this through signoff"
            exit 1
        }
    }
    set table [file join $env(SIGNOFF_DIR) model_table.txt]
    if {[catch {model_tables::make $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $table} figures]} {
        puts stderr "error: $figures"
        exit 1
    }
    puts "wrote $table"
    dict for {name value} $figures {
        puts [format "table_%s = %.4f" $name $value]
    }
}
