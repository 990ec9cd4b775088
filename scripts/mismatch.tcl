# Mismatch of the cell currents

source [file join [file dirname [info script]] inl.tcl]
source [file join [file dirname [info script]] model_tables.tcl]

namespace eval mismatch {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable halves {p n}
}

# Return the cells of a half as {name units}, thermometer cells t0 to t14 and binary cells b2 to b0
# The weights are read from the netlist of the half, so that the run draws the cells as built.
proc mismatch::half_cells {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cells {}
    foreach {line kind index units} [regexp -all -inline -line {^xcell(l?)(\d+)\s.*\sdpa_cell\s+units=(\d+)\s*$} $text] {
        lappend cells [list [expr {$kind eq "l" ? "b" : "t"}]$index $units]
    }
    set names [lmap cell $cells {lindex $cell 0}]
    set expected {}
    for {set index 0} {$index < 15} {incr index} {
        lappend expected t$index
    }
    lappend expected b2 b1 b0
    if {$names ne $expected} {
        error "$path: cells [join $names] where t0 to t14 and b2 to b0 were expected"
    }
    return $cells
}

namespace eval mismatch {
    variable cells [half_cells [file join $root spice dpa_half.spice]]
}

# Return the ngspice deck of one sample
# A cell of k units is one instance with m = k, as in the schematic. The kit divides an instance's
# mismatch by the square root of mult, so the cell varies as k averaged units would, though its
# units share one draw. Drawing every unit apart took 7 GB a run.
proc mismatch::deck {header netlist} {
    variable cells
    variable halves
    set lines [list "dubhe-polar DC currents of the 36 cells" \
        ".include \"$header\"" ".include \"$netlist\"" ".options num_threads=1" ""]

    lappend lines "* supplies and controls, bias running" \
        "vsup33 vdd33 0 {vdd33}" "vsup18 vdd18 0 {vdd}" "vpd pd 0 0" "vfast fast 0 0" \
        "xbias vdd33 vdd18 0 pd fast vcas pdh fasth fasthb dpa_bias" \
        "xsupply vdd33 0 pdh fasth fasthb vcas vdrv vdrv dpa_supply" ""

    lappend lines "* rail load of the two pre-drivers and the cell logic at the carrier" \
        "rrail vdrv 0 {rail_load}" ""

    lappend lines "* enable high, carrier line clocked twice to store it and then held at the rail" \
        "vens enssrc 0 {vdd}" "rens enssrc ens 50" \
        "vshape shape 0 pwl(0 0 1n 0 1.05n 1 1.5n 1 1.55n 0 2.1n 0 2.15n 1 2.6n 1 2.65n 0 3.2n 0 3.25n 1)" \
        "blog log 0 v={v(vdrv)*v(shape)}" ""

    lappend lines "* cells of both halves, each drain on VDD33 through its own ammeter"
    foreach half $halves {
        foreach cell $cells {
            lassign $cell name units
            lappend lines "v${half}_$name vdd33 d${half}_$name 0" \
                "x${half}_$name ens log d${half}_$name vcas vdrv 0 dpa_cell units=$units"
        }
    }
    lappend lines "" ".tran 10p 8n" ".control" "run"
    foreach half $halves {
        foreach cell $cells {
            set name [lindex $cell 0]
            lappend lines "meas tran i_${half}_$name avg i(v${half}_$name) from=6n to=8n"
        }
    }
    lappend lines "meas tran vdrv_v avg v(vdrv) from=6n to=8n" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the cell currents from an ngspice log, in amperes flowing into the drains
proc mismatch::currents {text} {
    variable cells
    variable halves
    set currents [dict create]
    foreach half $halves {
        foreach cell $cells {
            set name [lindex $cell 0]
            if {![regexp -line "^i_${half}_$name\\s*=\\s*(\\S+)" $text -> value]} {
                error "no current for cell $half $name"
            }
            if {![string is double -strict $value]} {
                error "cell $half $name: '$value' is not a number"
            }
            dict set currents ${half}_$name $value
        }
    }
    return $currents
}

# Return the amplitude of a code by the static equation: the sum of the currents of the cells that are on
proc mismatch::amplitude {currents code} {
    variable halves
    set thermometer [expr {$code >> 3}]
    set total 0.0
    foreach half $halves {
        for {set index 0} {$index < $thermometer} {incr index} {
            set total [expr {$total + [dict get $currents ${half}_t$index]}]
        }
        foreach bit {0 1 2} {
            if {($code >> $bit) & 1} {
                set total [expr {$total + [dict get $currents ${half}_b$bit]}]
            }
        }
    }
    return $total
}

# Judge the 8 binary and 15 thermometer codes against their best-fit line
proc mismatch::linearity {currents} {
    set pairs {}
    for {set code 0} {$code < 8} {incr code} {
        lappend pairs [list $code [amplitude $currents $code]]
    }
    for {set code 8} {$code < 128} {incr code 8} {
        lappend pairs [list $code [amplitude $currents $code]]
    }
    return [inl::worst $pairs]
}

# Write the cell currents as the model's cell table: half, cell and amperes
proc mismatch::write_cells {path currents} {
    variable cells
    variable halves
    set handle [open $path w]
    puts $handle "# dubhe-polar cell currents of one mismatch sample"
    foreach half $halves {
        foreach cell $cells {
            set name [lindex $cell 0]
            puts $handle [format "%s %s %.6e" $half $name [dict get $currents ${half}_$name]]
        }
    }
    close $handle
}

# Run the model on a cell table and return its output amplitude and phase for every code
# The phase is zero, because the tables of the model bench are not made in this run.
proc mismatch::model_table {folder cellTable} {
    variable root
    set image [file join $folder model_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $image -Pmodel_tb.CELL_TABLE="$cellTable" \
            [file join $root rtl dubhe_polar_model.sv] [file join $root benches model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set stimulus [file join $folder model_codes.stimulus]
    set response [file join $folder model_codes.response]
    set handle [open $stimulus w]
    for {set code 0} {$code < 128} {incr code} {
        puts $handle "$code 0"
    }
    close $handle
    file delete $response
    if {[catch {exec vvp -n $image +stimulus=$stimulus +response=$response 2>@1} message]} {
        error "the model failed: $message"
    }
    set handle [open $response]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != 128} {
        error "the model answered [llength $lines] of 128 codes"
    }
    set table {}
    set code 0
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] voltage amplitude phase
        if {![string is double -strict $amplitude] || ![string is double -strict $phase]} {
            error "$response: unreadable line '$line'"
        }
        lappend table [list $code $amplitude $phase]
        incr code
    }
    return $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "error: $name is not set; run this through signoff"
            exit 1
        }
    }
    set folder $env(SIGNOFF_DIR)
    set rail [expr {[llength $argv] ? [lindex $argv 0] : 380}]

    # Write and run the deck
    set deck [file join $folder mismatch.sp]
    set handle [open $deck w]
    puts -nonewline $handle [string map [list "{rail_load}" $rail] [mismatch::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]]
    close $handle
    puts "running $deck"
    set failed [catch {exec ngspice -b $deck 2>@1} text]
    set handle [open [file join $folder mismatch.log] w]
    puts $handle $text
    close $handle
    if {$failed} {
        puts stderr "error: ngspice failed on $deck (see [file join $folder mismatch.log])"
        exit 1
    }

    # Compose the codes in the model and print the figures
    if {[catch {
        set currents [mismatch::currents $text]
        set cellTable [file join $folder model_cells.txt]
        mismatch::write_cells $cellTable $currents
        puts "running the model on [file tail $cellTable]"
        set figures [model_tables::figures [mismatch::model_table $folder $cellTable]]
        set check [mismatch::linearity $currents]
        if {abs([dict get $figures inl_lsb] - [dict get $check inl_lsb]) > 1e-3} {
            error "the model reads [dict get $figures inl_lsb] LSB where the cell currents give [dict get $check inl_lsb] LSB"
        }
    } message]} {
        puts stderr "error: $message (see [file join $folder mismatch.log])"
        exit 1
    }
    dict for {cell current} $currents {
        puts [format "i_%s_ua = %.4f" $cell [expr {$current * 1e6}]]
    }
    puts [format "fullscale_ma = %.5f" [expr {[mismatch::amplitude $currents 127] * 1e3}]]
    puts [format "inl_lsb = %.4f" [dict get $figures inl_lsb]]
    puts [format "dnl_lsb = %.4f" [dict get $figures dnl_lsb]]
    puts "worst_code = [dict get $check worst_code]"
}
