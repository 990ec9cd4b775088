# Wake-up time of the output and the bias nodes

source [file join [file dirname [info script]] lib waves.tcl]
source [file join [file dirname [info script]] inl.tcl]

namespace eval wakeup {
    # Largest change of the carrier amplitude (%) and phase (mrad) between the two halves of the tail
    variable tailPercent 0.5
    variable tailMilliradians 3.0
}

# Return the last time at which a value list lies outside its band, or the first time if never
proc wakeup::last_outside {times values low high} {
    set last [lindex $times 0]
    foreach time $times value $values {
        if {$value < $low || $value > $high} {
            set last $time
        }
    }
    return $last
}

# Return the mean of the samples at or after a time
proc wakeup::tail_mean {times values from} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no sample after $from"
    }
    return [expr {$sum / $count}]
}

# Return how far the carrier amplitude (%) and phase (mrad) moved between two spans that end at stop
proc wakeup::tail_change {times values frequency span stop} {
    set periods [expr {round($span * $frequency)}]
    if {$periods < 1} {
        error "a span of $span s holds no whole carrier period"
    }
    set span [expr {$periods / double($frequency)}]
    lassign [inl::phasor $times $values $frequency $periods [expr {$stop - $span}]] firstAmplitude firstPhase
    lassign [inl::phasor $times $values $frequency $periods $stop] lastAmplitude lastPhase
    if {$firstAmplitude <= 0} {
        error "no carrier in the first half of the tail"
    }
    set turn [expr {$lastPhase - $firstPhase}]
    set turn [expr {atan2(sin($turn), cos($turn))}]
    return [list [expr {100 * abs($lastAmplitude / $firstAmplitude - 1)}] [expr {1000 * abs($turn)}]]
}

# Judge output amplitude within 0.5 dB and bias nodes within 1 % after power-down release
proc wakeup::run {path frequency {tail 40e-9}} {
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set end [lindex $times end]

    # Release time from the falling PD input
    set release ""
    foreach crossing [waves::crossings $times [waves::column $columns v(pd)] [waves::midlevel [waves::column $columns v(pd)]]] {
        if {[lindex $crossing 1] < 0} {
            set release [lindex $crossing 0]
            break
        }
    }
    if {$release eq ""} {
        error "$path: PD is never released"
    }

    # Envelope, one carrier period a step
    set output [waves::column $columns v(rfout)]
    set period [expr {1.0 / $frequency}]
    set envelopeTimes {}
    set envelope {}
    for {set stop [expr {$release + $period}]} {$stop <= $end} {set stop [expr {$stop + $period}]} {
        set first [expr {max(0, [lsearch -sorted -real -bisect $times [expr {$stop - $period}]])}]
        set last [expr {min([llength $times] - 1, [lsearch -sorted -real -bisect $times $stop] + 1)}]
        lappend envelopeTimes $stop
        lappend envelope [inl::amplitude [lrange $times $first $last] [lrange $output $first $last] $frequency 1 $stop]
    }
    set final [tail_mean $envelopeTimes $envelope [expr {$end - $tail}]]
    if {$final <= 0.01} {
        error "$path: the output never rises (final amplitude [format %.4g $final] V)"
    }

    # Refuse a final value taken from a tail that still moves
    variable tailPercent
    variable tailMilliradians
    lassign [tail_change $times $output $frequency [expr {$tail / 2}] $end] tailPct tailMrad
    if {$tailPct > $tailPercent || $tailMrad > $tailMilliradians} {
        error [format "%s: the tail is not settled: the carrier moved by %.2f %% and %.2f mrad between the two halves of the last %.0f ns" \
            $path $tailPct $tailMrad [expr {$tail * 1e9}]]
    }
    set low [expr {$final * 10 ** (-0.5 / 20)}]
    set high [expr {$final * 10 ** (0.5 / 20)}]
    set outputTime [last_outside $envelopeTimes $envelope $low $high]

    # Bias nodes within 1 % of their final values, averaged over each carrier period
    # because the carrier current ripples VDRV by a few percent within a period.
    set biasTime $release
    foreach node {v(xdut.xcore.vcas) v(xdut.xcore.vdrv)} {
        set values [waves::column $columns $node]
        set means {}
        foreach stop $envelopeTimes {
            set first [expr {max(0, [lsearch -sorted -real -bisect $times [expr {$stop - $period}]])}]
            set last [expr {max($first, [lsearch -sorted -real -bisect $times $stop])}]
            lappend means [tail_mean [lrange $times $first $last] [lrange $values $first $last] [lindex $times $first]]
        }
        set level [tail_mean $envelopeTimes $means [expr {$end - $tail}]]
        set settled [last_outside $envelopeTimes $means [expr {$level * 0.99}] [expr {$level * 1.01}]]
        set biasTime [expr {max($biasTime, $settled)}]
    }
    return [dict create \
        wakeup_ns [expr {($outputTime - $release) * 1e9}] \
        bias_settle_ns [expr {($biasTime - $release) * 1e9}] \
        final_mv [expr {$final * 1e3}] \
        tail_pct $tailPct \
        tail_mrad $tailMrad]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $folder wakeup.txt]}]
    puts "reading $path"
    if {[catch {wakeup::run $path 0.9e9} result]} {
        puts stderr "error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.5g" $name $value]
    }
}
