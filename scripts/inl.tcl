# Amplitude INL of the linearity bench

source [file join [file dirname [info script]] lib waves.tcl]

namespace eval inl {}

# Return the carrier amplitude and phase over whole periods that end at stop
# Each sample interval is clipped to the window, with the value interpolated at the cut. The
# phase is that of the sine term against the time origin of the record.
proc inl::phasor {times values frequency periods stop} {
    set start [expr {$stop - $periods / $frequency}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "no samples cover $start to $stop"
    }
    set omega [expr {2 * 3.14159265358979 * $frequency}]
    set inphase 0.0
    set quadrature 0.0
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set from [expr {max($previousTime, $start)}]
        set to [expr {min($time, $stop)}]
        if {$to > $from} {
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set first [expr {$previousValue + $slope * ($from - $previousTime)}]
            set last [expr {$previousValue + $slope * ($to - $previousTime)}]
            set step [expr {$to - $from}]
            set inphase [expr {$inphase + ($first * cos($omega * $from) + $last * cos($omega * $to)) / 2 * $step}]
            set quadrature [expr {$quadrature + ($first * sin($omega * $from) + $last * sin($omega * $to)) / 2 * $step}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [list [expr {2 * hypot($inphase, $quadrature) * $frequency / $periods}] [expr {atan2($inphase, $quadrature)}]]
}

# Return the carrier amplitude over whole periods that end at stop
proc inl::amplitude {times values frequency periods stop} {
    return [lindex [phasor $times $values $frequency $periods $stop] 0]
}

# Fit a straight line through code and amplitude pairs
# Returns the slope and the offset.
proc inl::line {pairs} {
    set count [llength $pairs]
    if {$count < 3} {
        error "only $count codes to fit"
    }
    set sumX 0.0
    set sumY 0.0
    set sumXX 0.0
    set sumXY 0.0
    foreach pair $pairs {
        lassign $pair code value
        set sumX [expr {$sumX + $code}]
        set sumY [expr {$sumY + $value}]
        set sumXX [expr {$sumXX + $code * $code}]
        set sumXY [expr {$sumXY + $code * $value}]
    }
    set slope [expr {($count * $sumXY - $sumX * $sumY) / ($count * $sumXX - $sumX * $sumX)}]
    set offset [expr {($sumY - $slope * $sumX) / $count}]
    if {$slope <= 0} {
        error "the amplitude does not rise with the code (slope $slope)"
    }
    return [list $slope $offset]
}

# Return the worst residual from the best-fit line in LSB
proc inl::worst {pairs} {
    lassign [line $pairs] slope offset
    set worst 0.0
    set worstCode ""
    foreach pair $pairs {
        lassign $pair code value
        set residual [expr {abs($value - $offset - $slope * $code) / $slope}]
        if {$worstCode eq "" || $residual > $worst} {
            set worst $residual
            set worstCode $code
        }
    }
    return [dict create inl_lsb $worst worst_code $worstCode lsb_mv [expr {$slope * 1e3}]]
}

# Measure each code over the last periods of its window
# Returns code and amplitude pairs in code order.
proc inl::pairs {path codesPath frequency {periods 4}} {
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set output [waves::column $columns v(rfout)]
    set codes [waves::read_codes $codesPath]
    set windows [waves::code_windows $times [waves::column $columns v(clkmon)] [waves::column $columns v(ready)] $codes]

    set amplitudes [dict create]
    foreach window [lrange $windows 0 end-1] next [lrange $windows 1 end] {
        lassign $window edge code live
        if {$live && $code >= 0} {
            dict set amplitudes $code [amplitude $times $output $frequency $periods [lindex $next 0]]
        }
    }
    set pairs {}
    foreach code [lsort -integer [dict keys $amplitudes]] {
        lappend pairs [list $code [dict get $amplitudes $code]]
    }
    return $pairs
}

# Measure each code and judge the line
proc inl::run {path codesPath frequency {periods 4}} {
    return [worst [pairs $path $codesPath $frequency $periods]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $folder inl.txt]}]
    set codesPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : "benches/vectors/inl.codes"}]
    puts "reading $path and $codesPath"
    if {[catch {inl::run $path $codesPath 0.9e9} result]} {
        puts stderr "error: $result"
        exit 1
    }
    puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
    puts [format "lsb_mv = %.4f" [dict get $result lsb_mv]]
    puts "worst_code = [dict get $result worst_code]"
}
