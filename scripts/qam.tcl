# 64-QAM signal and EVM for the model

namespace eval qam {
    variable pi 3.14159265358979
}

# Return a list of uniform numbers in [0, 1) from a fixed 31-bit linear congruential generator
proc qam::uniform {seed count} {
    set state [expr {$seed & 0x7fffffff}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set state [expr {(1103515245 * $state + 12345) & 0x7fffffff}]
        lappend values [expr {$state / 2147483648.0}]
    }
    return $values
}

# Return 64-QAM symbols as {I Q} pairs on the levels -7 to 7
proc qam::symbols {seed count} {
    set symbols {}
    foreach draw [uniform $seed $count] {
        set index [expr {int($draw * 64)}]
        lappend symbols [list [expr {2 * ($index % 8) - 7}] [expr {2 * ($index / 8) - 7}]]
    }
    return $symbols
}

# Return the root-raised-cosine taps, span symbols each side, unit energy
proc qam::rrc {rolloff samples span} {
    variable pi
    set taps {}
    set energy 0.0
    for {set index [expr {-$span * $samples}]} {$index <= $span * $samples} {incr index} {
        set t [expr {double($index) / $samples}]
        if {$index == 0} {
            set value [expr {1 - $rolloff + 4 * $rolloff / $pi}]
        } elseif {abs(abs(4 * $rolloff * $t) - 1) < 1e-9} {
            set value [expr {$rolloff / sqrt(2) * ((1 + 2 / $pi) * sin($pi / (4 * $rolloff)) + (1 - 2 / $pi) * cos($pi / (4 * $rolloff)))}]
        } else {
            set value [expr {(sin($pi * $t * (1 - $rolloff)) + 4 * $rolloff * $t * cos($pi * $t * (1 + $rolloff))) / ($pi * $t * (1 - (4 * $rolloff * $t) ** 2))}]
        }
        lappend taps $value
        set energy [expr {$energy + $value * $value}]
    }
    set scale [expr {1 / sqrt($energy)}]
    return [lmap value $taps {expr {$value * $scale}}]
}

# Shape symbols into samples: each symbol is an impulse every samples, filtered by the taps
# The output starts at the first tap of the first symbol, so symbol k peaks at sample
# k * samples + (taps - 1) / 2.
proc qam::shape {symbols taps samples} {
    set length [expr {([llength $symbols] - 1) * $samples + [llength $taps]}]
    set real [lrepeat $length 0.0]
    set imag [lrepeat $length 0.0]
    set offset 0
    foreach symbol $symbols {
        lassign $symbol inphase quadrature
        set index $offset
        foreach tap $taps {
            lset real $index [expr {[lindex $real $index] + $inphase * $tap}]
            lset imag $index [expr {[lindex $imag $index] + $quadrature * $tap}]
            incr index
        }
        incr offset $samples
    }
    return [list $real $imag]
}

# Filter a complex signal by the taps and return the output at each symbol centre
proc qam::matched {real imag taps samples count} {
    set delay [expr {[llength $taps] - 1}]
    set received {}
    for {set symbol 0} {$symbol < $count} {incr symbol} {
        set centre [expr {$symbol * $samples + $delay}]
        set sumReal 0.0
        set sumImag 0.0
        set index [expr {$centre - $delay}]
        foreach tap $taps {
            if {$index >= 0 && $index < [llength $real]} {
                set sumReal [expr {$sumReal + [lindex $real $index] * $tap}]
                set sumImag [expr {$sumImag + [lindex $imag $index] * $tap}]
            }
            incr index
        }
        lappend received [list $sumReal $sumImag]
    }
    return $received
}

# Return the complex gain that best maps the sent symbols onto the received ones
proc qam::best_gain {sent received} {
    if {[llength $sent] != [llength $received] || [llength $sent] == 0} {
        error "[llength $received] received symbols for [llength $sent] sent"
    }
    set crossReal 0.0
    set crossImag 0.0
    set power 0.0
    foreach a $sent r $received {
        lassign $a ar ai
        lassign $r rr ri
        set crossReal [expr {$crossReal + $rr * $ar + $ri * $ai}]
        set crossImag [expr {$crossImag + $ri * $ar - $rr * $ai}]
        set power [expr {$power + $ar * $ar + $ai * $ai}]
    }
    if {$power <= 0} {
        error "the sent symbols have no power"
    }
    return [list [expr {$crossReal / $power}] [expr {$crossImag / $power}]]
}

# Return the rms EVM of received symbols against the sent ones, after the best complex gain
proc qam::evm {sent received} {
    lassign [best_gain $sent $received] gainReal gainImag
    if {hypot($gainReal, $gainImag) == 0} {
        error "the received symbols do not correlate with the sent ones"
    }
    set error 0.0
    set reference 0.0
    foreach a $sent r $received {
        lassign $a ar ai
        lassign $r rr ri
        set idealReal [expr {$gainReal * $ar - $gainImag * $ai}]
        set idealImag [expr {$gainReal * $ai + $gainImag * $ar}]
        set error [expr {$error + ($rr - $idealReal) ** 2 + ($ri - $idealImag) ** 2}]
        set reference [expr {$reference + $idealReal ** 2 + $idealImag ** 2}]
    }
    return [expr {sqrt($error / $reference)}]
}

# Return the polar form of a complex signal: amplitudes and phases
proc qam::polar {real imag} {
    set amplitudes {}
    set phases {}
    foreach x $real y $imag {
        lappend amplitudes [expr {hypot($x, $y)}]
        lappend phases [expr {atan2($y, $x)}]
    }
    return [list $amplitudes $phases]
}

# Quantise amplitudes to 7-bit codes, the peak on code 127, without predistortion
proc qam::codes {amplitudes} {
    set peak [tcl::mathfunc::max {*}$amplitudes]
    if {$peak <= 0} {
        error "the signal has no amplitude"
    }
    return [lmap amplitude $amplitudes {expr {int(round(127 * $amplitude / $peak))}}]
}

# Return the EVM of received samples against the sent symbols, symbols at both ends left out
proc qam::measure {symbols real imag taps samples edge} {
    set received [matched $real $imag $taps $samples [llength $symbols]]
    set last [expr {[llength $symbols] - 1 - $edge}]
    return [evm [lrange $symbols $edge $last] [lrange $received $edge $last]]
}
