# Gate pulses of the cell timing bench

source [file join [file dirname [info script]] lib waves.tcl]

namespace eval cell_timing {
    variable weights {8 4 2 1}
}

# Return the mean of a non-empty list
proc cell_timing::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Return the largest minus the smallest value
proc cell_timing::spread {values} {
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Average a waveform between two times by the trapezoid rule
proc cell_timing::average {times values from to} {
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "averaging window outside the record"
    }

    # Find the last sample at or before the window by bisection
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $from} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # Integrate segment by segment, clipped to the window
    set area 0.0
    for {set index $low} {$index + 1 < [llength $times]} {incr index} {
        set leftTime [lindex $times $index]
        set rightTime [lindex $times [expr {$index + 1}]]
        if {$leftTime >= $to} {
            break
        }
        if {$rightTime <= $from || $rightTime == $leftTime} {
            continue
        }
        set leftValue [lindex $values $index]
        set slope [expr {([lindex $values [expr {$index + 1}]] - $leftValue) / ($rightTime - $leftTime)}]
        set start [expr {max($leftTime, $from)}]
        set stop [expr {min($rightTime, $to)}]
        set startValue [expr {$leftValue + $slope * ($start - $leftTime)}]
        set stopValue [expr {$leftValue + $slope * ($stop - $leftTime)}]
        set area [expr {$area + 0.5 * ($startValue + $stopValue) * ($stop - $start)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Return the rising crossings of a waveform after start
proc cell_timing::rises {times values threshold start} {
    set found {}
    foreach crossing [waves::crossings $times $values $threshold] {
        lassign $crossing at direction
        if {$direction == 1 && $at >= $start} {
            lappend found $at
        }
    }
    return $found
}

# Pair each gate pulse with the carrier pulse whose centre is nearest
# Returns {cycle width offset} per gate pulse, offset being gate centre minus carrier centre.
proc cell_timing::match {carrierPulses gatePulses period} {
    set centres {}
    foreach pulse $carrierPulses {
        lassign $pulse start width
        lappend centres [expr {$start + $width / 2.0}]
    }
    set matched {}
    set index 0
    foreach pulse $gatePulses {
        lassign $pulse start width
        set centre [expr {$start + $width / 2.0}]
        while {$index + 1 < [llength $centres]
               && abs([lindex $centres [expr {$index + 1}]] - $centre) <= abs([lindex $centres $index] - $centre)} {
            incr index
        }
        set offset [expr {$centre - [lindex $centres $index]}]
        if {abs($offset) > $period / 2.0} {
            error "a gate pulse at [format %.3f [expr {$start * 1e9}]] ns has no carrier pulse within half a period"
        }
        lappend matched [list $index $width $offset]
    }
    return $matched
}

# Fit times to a + b * index + c * flag by least squares and return c
# The flag marks the cycles with the swept cells on, so c is the delay that they add.
proc cell_timing::step_fit {times flags} {
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    set index 0
    foreach time $times flag $flags {
        set row [list 1.0 $index $flag]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $time}]
        }
        incr index
    }

    # Solve the normal equations by Gaussian elimination with pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the cycles with the swept cells on and off cannot be told apart"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / double([lindex $matrix $column $column])}]
            for {set j $column} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $column]}]
        }
    }
    set solution {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return [lindex $solution 2]
}

# Measure the record of the cell timing bench
proc pulse_widths {path {settle 100e-9}} {
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set carrier [waves::column $columns v(log3)]
    set rail [waves::column $columns v(vdrv)]
    set bias [waves::column $columns v(xdriver.g1)]
    set driverCurrent [waves::column $columns i(vidriver)]
    set cellCurrent [waves::column $columns i(vicells)]
    foreach weight $cell_timing::weights {
        set gates($weight) [waves::column $columns v(xcell$weight.g)]
    }
    set end [lindex $times end]
    if {$end <= $settle} {
        error "$path: the record ends at [format %.1f [expr {$end * 1e9}]] ns, before the settle time"
    }

    # Take the threshold at half of VDRV
    set threshold [expr {[cell_timing::average $times $rail $settle $end] / 2.0}]
    if {$threshold < 0.5} {
        error "$path: VDRV averages only [format %.3f [expr {2 * $threshold}]] V"
    }

    # Find the carrier period from its rising edges
    set carrierRises [cell_timing::rises $times $carrier $threshold $settle]
    set carrierPulses [waves::high_pulses $times $carrier $threshold $settle]
    if {[llength $carrierPulses] < 10} {
        error "$path: [llength $carrierPulses] carrier pulses, too few to judge"
    }
    set periods {}
    foreach earlier [lrange $carrierRises 0 end-1] later [lrange $carrierRises 1 end] {
        lappend periods [expr {$later - $earlier}]
    }
    set period [waves::median $periods]

    # Measure the gate pulses of every weight
    set ratios {}
    set allWidths {}
    set medianWidths {}
    set medianOffsets {}
    foreach weight $cell_timing::weights {
        set gatePulses [waves::high_pulses $times $gates($weight) $threshold $settle]
        if {[llength $gatePulses] < 4} {
            error "$path: [llength $gatePulses] gate pulses of the $weight-unit cell, too few to judge"
        }
        set matched [cell_timing::match $carrierPulses $gatePulses $period]
        set widths {}
        set offsets {}
        foreach entry $matched {
            lassign $entry cycle width offset
            lappend widths $width
            lappend offsets $offset
            if {$weight == 8} {
                set onCycles($cycle) 1
            }
        }
        set median [waves::median $widths]
        foreach width $widths {
            lappend ratios [expr {$width / $median}]
        }
        lappend allWidths {*}$widths
        lappend medianWidths $median
        lappend medianOffsets [waves::median $offsets]
        if {$weight == 8} {
            set gateWidth $median
            set gateDelay [waves::median $offsets]
        }
        puts "  $weight units: [llength $widths] gate pulses, median [format %.1f [expr {$median * 1e12}]] ps"
    }
    set sortedRatios [lsort -real $ratios]

    # Compare the carrier edge and the rail current with the swept cells on and off
    # Only cycles after which the swept enables stay put count for the rail, because the bench
    # toggles them every other cycle, far more often than any code does.
    set railCurrent {}
    foreach driver $driverCurrent cells $cellCurrent {
        lappend railCurrent [expr {$driver + $cells}]
    }
    set flags {}
    set currents {}
    for {set cycle 0} {$cycle + 1 < [llength $carrierRises]} {incr cycle} {
        lappend currents [cell_timing::average $times $railCurrent \
            [lindex $carrierRises $cycle] [lindex $carrierRises [expr {$cycle + 1}]]]
        lappend flags [info exists onCycles($cycle)]
    }
    set onCurrents {}
    set offCurrents {}
    for {set cycle 0} {$cycle + 1 < [llength $flags]} {incr cycle} {
        set flag [lindex $flags $cycle]
        if {$flag != [lindex $flags [expr {$cycle + 1}]]} {
            continue
        }
        if {$flag} {
            lappend onCurrents [lindex $currents $cycle]
        } else {
            lappend offCurrents [lindex $currents $cycle]
        }
    }
    if {[llength $onCurrents] < 3 || [llength $offCurrents] < 3} {
        error "$path: [llength $onCurrents] steady carrier cycles with the swept cells on and [llength $offCurrents] off, too few to compare"
    }
    set loadShift [cell_timing::step_fit [lrange $carrierRises 0 end-1] $flags]

    # Check that VDRV and the self-bias node of the pre-driver are settled over the window
    set edge [expr {min(100e-9, ($end - $settle) / 4.0)}]
    set drifts {}
    foreach wave [list $rail $bias] {
        set first [cell_timing::average $times $wave $settle [expr {$settle + $edge}]]
        set last [cell_timing::average $times $wave [expr {$end - $edge}] $end]
        lappend drifts [expr {($last - $first) * 1e3}]
    }

    set driverAverage [cell_timing::average $times $driverCurrent $settle $end]
    set cellAverage [cell_timing::average $times $cellCurrent $settle $end]
    set steadyCurrent [cell_timing::mean [concat $onCurrents $offCurrents]]
    return [dict create \
        carrier_period_ps [expr {$period * 1e12}] \
        gate_width_ps [expr {$gateWidth * 1e12}] \
        gate_delay_ps [expr {$gateDelay * 1e12}] \
        gate_pulses [llength $allWidths] \
        min_pulse_ratio [lindex $sortedRatios 0] \
        max_pulse_ratio [lindex $sortedRatios end] \
        centre_spread_ps [expr {[cell_timing::spread $medianOffsets] * 1e12}] \
        width_spread_ps [expr {[cell_timing::spread $medianWidths] * 1e12}] \
        duty_pct [expr {100.0 * [waves::median $allWidths] / $period}] \
        rail_ma [expr {$steadyCurrent * 1e3}] \
        sweep_rail_ma [expr {($driverAverage + $cellAverage) * 1e3}] \
        driver_ma [expr {$driverAverage * 1e3}] \
        cells_ma [expr {$cellAverage * 1e3}] \
        load_shift_ps [expr {$loadShift * 1e12}] \
        rail_step_ua [expr {([cell_timing::mean $onCurrents] - [cell_timing::mean $offCurrents]) * 1e6}] \
        vdrv_drift_mv [lindex $drifts 0] \
        g1_drift_mv [lindex $drifts 1]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $folder cell_timing.txt]}]
    puts "reading $path"
    if {[catch {pulse_widths $path} result]} {
        puts stderr "error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
