# Mismatch of the cell currents

source [file join [file dirname [info script]] inl.tcl]

namespace eval mismatch {
    # cell name and weight, in the order of a half
    variable cells {}
    for {set index 0} {$index < 15} {incr index} {
        lappend cells [list t$index 8]
    }
    lappend cells {b2 4} {b1 2} {b0 1}
    variable halves {p n}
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
    set failed [catch {exec ngspice -b $deck 2>&1} text]
    set handle [open [file join $folder mismatch.log] w]
    puts $handle $text
    close $handle
    if {$failed} {
        puts stderr "error: ngspice failed on $deck (see [file join $folder mismatch.log])"
        exit 1
    }

    # Compose the codes and print the figures
    if {[catch {
        set currents [mismatch::currents $text]
        set result [mismatch::linearity $currents]
    } message]} {
        puts stderr "error: $message (see [file join $folder mismatch.log])"
        exit 1
    }
    dict for {cell current} $currents {
        puts [format "i_%s_ua = %.4f" $cell [expr {$current * 1e6}]]
    }
    puts [format "fullscale_ma = %.5f" [expr {[mismatch::amplitude $currents 127] * 1e3}]]
    puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
    puts "worst_code = [dict get $result worst_code]"
}
