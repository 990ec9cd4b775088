# Waveform measurements

namespace eval waves {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc waves::read {path} {
    if {![file readable $path]} {
        error "$path: no such waveform file"
    }
    set handle [open $path]
    set number 0

    # Skip comment lines above the header
    while {[gets $handle header] >= 0} {
        incr number
        if {![string match "#*" $header]} {
            break
        }
    }
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $handle
        error "$path: the first line must name time and the vectors"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "$path: line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "$path: line $number: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    close $handle
    if {[llength [dict get $columns time]] < 2} {
        error "$path: fewer than two samples"
    }
    return $columns
}

# Return one column, failing if it is absent
proc waves::column {columns name} {
    if {![dict exists $columns $name]} {
        error "no vector $name among [dict keys $columns]"
    }
    return [dict get $columns $name]
}

# List threshold crossings as {time direction}, direction 1 rising and -1 falling
proc waves::crossings {times values threshold} {
    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set before [expr {$previousValue >= $threshold}]
        set after [expr {$value >= $threshold}]
        if {$before != $after} {
            set fraction [expr {($threshold - $previousValue) / double($value - $previousValue)}]
            set at [expr {$previousTime + $fraction * ($time - $previousTime)}]
            lappend found [list $at [expr {$after ? 1 : -1}]]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# List complete high pulses as {start width}, ignoring any that begin before start
proc waves::high_pulses {times values threshold {start 0}} {
    set pulses {}
    set rise {}
    foreach crossing [crossings $times $values $threshold] {
        lassign $crossing at direction
        if {$direction == 1} {
            set rise $at
        } elseif {$rise ne "" && $rise >= $start} {
            lappend pulses [list $rise [expr {$at - $rise}]]
            set rise {}
        } else {
            set rise {}
        }
    }
    return $pulses
}

# Return the middle level between the lowest and highest sample
proc waves::midlevel {values} {
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
}

# Return the median of a non-empty list
proc waves::median {values} {
    if {[llength $values] == 0} {
        error "median of an empty list"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Linear interpolation of a waveform at one time
proc waves::sample {times values at} {
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($at - $previousTime) / ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $previousValue
}

# List code windows as {edge code live}, one per falling CLK edge
# The code is the one sampled at the rising edge before: 0 while READY is low, -1 on the
# clock where READY rises and past the end of the code list. live is 1 once READY is high.
proc waves::code_windows {times clock ready codes} {
    set threshold [midlevel $clock]
    set rises {}
    set falls {}
    foreach crossing [crossings $times $clock $threshold] {
        lassign $crossing at direction
        if {$direction > 0} {
            lappend rises $at
        } elseif {[llength $rises]} {
            lappend falls $at
        }
    }
    if {[llength $rises] < 2} {
        error "fewer than two rising CLK edges"
    }
    set quarter [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) / 4}]
    set windows {}
    set index 0
    set wasLive 0
    foreach fall $falls {
        set live [expr {[sample $times $ready [expr {[lindex $rises $index] + $quarter}]] >= $threshold}]
        if {$index >= [llength $codes]} {
            set code -1
        } elseif {!$live} {
            set code 0
        } elseif {!$wasLive} {
            set code -1
        } else {
            set code [lindex $codes $index]
        }
        lappend windows [list $fall $code $live]
        set wasLive $live
        incr index
    }
    return $windows
}

# Read one code a clock, whitespace separated, # comments allowed
proc waves::read_codes {path} {
    if {![file readable $path]} {
        error "$path: no such code list"
    }
    set handle [open $path]
    set codes {}
    foreach line [split [::read $handle] \n] {
        foreach word [regexp -all -inline {\S+} [lindex [split $line #] 0]] {
            if {![string is integer -strict $word] || $word < 0 || $word > 127} {
                close $handle
                error "$path: '$word' is not a 7-bit code"
            }
            lappend codes $word
        }
    }
    close $handle
    if {[llength $codes] == 0} {
        error "$path: no codes"
    }
    return $codes
}
