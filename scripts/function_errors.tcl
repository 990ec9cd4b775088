# Gate pulse errors of the function bench

source [file join [file dirname [info script]] lib waves.tcl]

namespace eval function {
    # Latest carrier rise, in carrier periods after the code's CLK edge, that may still show the old state
    # The site drives the new enable a retiming delay after the falling CLK edge (about 0.5 ns at ss
    # and -40 C), the cell stores it on the next falling LOG edge, and the following LOG pulse is the
    # first new one: 1.5 periods plus the site delay in the worst phase.
    variable latency 2.5
    # Allowed gate width, as a share of the median full pulse
    variable tolerance 0.15
}

# Return the expected state of a cell for a code
proc function::expected {cell code} {
    switch -glob -- $cell {
        l2 { return [expr {($code >> 2) & 1}] }
        l1 { return [expr {($code >> 1) & 1}] }
        l0 { return [expr {$code & 1}] }
        default { return [expr {$cell < ($code >> 3)}] }
    }
}

# Sort gate pulses into carrier cycles
# Returns a list, one entry per carrier pulse: the widths of the gate pulses centred in it.
proc function::per_cycle {carrierPulses gatePulses} {
    set cycles {}
    set centres {}
    foreach pulse $carrierPulses {
        lappend cycles {}
        lappend centres [expr {[lindex $pulse 0] + [lindex $pulse 1] / 2.0}]
    }
    set last [expr {[llength $centres] - 1}]
    foreach pulse $gatePulses {
        lassign $pulse start width
        set centre [expr {$start + $width / 2.0}]
        # nearest carrier pulse by centre
        set best 0
        for {set index 1} {$index <= $last} {incr index} {
            if {abs($centre - [lindex $centres $index]) < abs($centre - [lindex $centres $best])} {
                set best $index
            }
        }
        lset cycles $best [concat [lindex $cycles $best] [list $width]]
    }
    return $cycles
}

# Judge one cell
# windows: list of {edge code}, edge the CLK time from which the code holds, code -1 for no expectation
# Returns a dict of error counts and the number of cycles checked.
proc function::check_cell {cell carrierPulses gatePulses windows nominal period} {
    variable latency
    variable tolerance
    set counts [dict create partial 0 extra 0 wrong 0 changes 0 checked 0]
    set cycles [per_cycle $carrierPulses $gatePulses]

    # Classify each carrier cycle as on, off or faulty
    # Cycles before the first code window belong to the start of the carrier and are not judged.
    set first [lindex $windows 0 0]
    set states {}
    foreach widths $cycles pulse $carrierPulses {
        set judged [expr {[lindex $pulse 0] >= $first}]
        if {[llength $widths] > 1 && $judged} {
            dict incr counts extra [expr {[llength $widths] - 1}]
        }
        if {[llength $widths] == 0} {
            lappend states 0
        } elseif {abs([lindex $widths 0] / $nominal - 1) > $tolerance} {
            dict incr counts partial $judged
            lappend states x
        } else {
            lappend states 1
        }
    }

    # Walk the code windows
    set count [llength $windows]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $windows $index] edge code
        set next [lindex $windows [expr {$index + 1}] 0]
        if {$code < 0} {
            continue
        }
        set want [expr {$code < 0 ? "" : [expected $cell $code]}]
        set previous ""
        set changes 0
        foreach pulse $carrierPulses state $states {
            set rise [lindex $pulse 0]
            if {$rise < $edge || $rise >= $next} {
                continue
            }
            if {$previous ne "" && $state ne $previous} {
                incr changes
            }
            set previous $state
            if {$rise >= $edge + $latency * $period} {
                dict incr counts checked
                if {$state ne $want} {
                    dict incr counts wrong
                }
            }
        }
        if {$changes > 1} {
            dict incr counts changes [expr {$changes - 1}]
        }
    }
    return $counts
}

# Judge the whole array from a waveform file and a code list
proc function::run {path codesPath} {
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set codes [waves::read_codes $codesPath]

    set windows [waves::code_windows $times [waves::column $columns v(clkmon)] [waves::column $columns v(ready)] $codes]
    if {[llength $windows] < 4} {
        error "$path: only [llength $windows] code windows"
    }

    # Check every cell of both halves
    set totals [dict create partial 0 extra 0 wrong 0 changes 0 checked 0]
    foreach half {p n} {
        set carrier [waves::column $columns v(xdut.xcore.log$half)]
        set level [waves::midlevel $carrier]
        set carrierPulses [waves::high_pulses $times $carrier $level]
        if {[llength $carrierPulses] < 20} {
            error "$path: only [llength $carrierPulses] carrier pulses in half $half"
        }
        set period [expr {([lindex $carrierPulses end 0] - [lindex $carrierPulses 0 0]) / ([llength $carrierPulses] - 1)}]
        set cellPulses [dict create]
        set widths {}
        foreach cell {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 l2 l1 l0} {
            set pulses [waves::high_pulses $times [waves::column $columns gate_$half$cell] $level]
            dict set cellPulses $cell $pulses
            foreach pulse $pulses {
                lappend widths [lindex $pulse 1]
            }
        }
        if {[llength $widths] == 0} {
            error "$path: no gate pulse in half $half"
        }
        set nominal [waves::median $widths]
        dict for {cell pulses} $cellPulses {
            set counts [check_cell $cell $carrierPulses $pulses $windows $nominal $period]
            dict for {name value} $counts {
                dict incr totals $name $value
            }
        }
    }
    dict set totals errors [expr {[dict get $totals partial] + [dict get $totals extra] + [dict get $totals wrong] + [dict get $totals changes]}]
    return $totals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $folder function.txt]}]
    set codesPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : "benches/vectors/function.codes"}]
    puts "reading $path and $codesPath"
    if {[catch {function::run $path $codesPath} result]} {
        puts stderr "error: $result"
        exit 1
    }
    foreach name {errors partial extra wrong changes checked} {
        puts "$name = [dict get $result $name]"
    }
}
