# 64-QAM signal and EVM tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts qam.tcl]

# Return symbols scaled by a complex gain
proc rotate {symbols gain angle} {
    lmap symbol $symbols {
        lassign $symbol i q
        list [expr {$gain * ($i * cos($angle) - $q * sin($angle))}] [expr {$gain * ($i * sin($angle) + $q * cos($angle))}]
    }
}

set symbols [qam::symbols 1 200]

test symbols-1 {the symbols lie on the 64-QAM levels and repeat with the seed} -body {
    set levels [lsort -unique -integer [concat {*}[qam::symbols 1 2000]]]
    list $levels [string equal [qam::symbols 1 50] [qam::symbols 1 50]] [string equal [qam::symbols 1 50] [qam::symbols 2 50]]
} -result {{-7 -5 -3 -1 1 3 5 7} 1 0}

test symbols-2 {2000 symbols use all 64 points} -body {
    llength [lsort -unique [qam::symbols 1 2000]]
} -result 64

test evm-1 {a complex gain alone gives no EVM} -body {
    format %.6f [qam::evm $symbols [rotate $symbols 3.0 0.7]]
} -result 0.000000

test evm-2 {each symbol sent twice, once 10 percent high and once 10 percent low, gives an EVM of 0.1} -body {
    set sent [concat $symbols $symbols]
    set received [concat [rotate $symbols 1.1 0] [rotate $symbols 0.9 0]]
    format %.4f [qam::evm $sent $received]
} -result 0.1000

test evm-3 {swapped I and Q give a large EVM} -body {
    set received [lmap symbol $symbols {list [lindex $symbol 1] [lindex $symbol 0]}]
    expr {[qam::evm $symbols $received] > 0.5}
} -result 1

test evm-4 {unequal symbol counts fail} -body {
    qam::evm $symbols [lrange $symbols 1 end]
} -returnCodes error -result {199 received symbols for 200 sent}

test evm-5 {received symbols with no power fail} -body {
    qam::evm $symbols [lmap symbol $symbols {list 0.0 0.0}]
} -returnCodes error -result {the received symbols do not correlate with the sent ones}

test rrc-1 {the root-raised-cosine taps have unit energy and no ISI through the matched filter} -body {
    set taps [qam::rrc [expr {1 / 3.0}] 15 16]
    set energy 0.0
    set lagged 0.0
    foreach a $taps b [lrange $taps 15 end] {
        set energy [expr {$energy + $a * $a}]
        if {$b ne ""} {
            set lagged [expr {$lagged + $a * $b}]
        }
    }
    list [format %.6f $energy] [expr {abs($lagged) < 1e-3}]
} -result {1.000000 1}

test chain-1 {the shaped signal through the matched filter returns its symbols} -body {
    set taps [qam::rrc [expr {1 / 3.0}] 15 16]
    lassign [qam::shape $symbols $taps 15] real imag
    expr {20 * log10([qam::measure $symbols $real $imag $taps 15 32]) < -55}
} -result 1

test chain-2 {the codes put the peak on 127 and stay in range} -body {
    set codes [qam::codes {0.0 0.5 1.0 2.0 1.5}]
} -result {0 32 64 127 95}

test chain-3 {a signal with no amplitude fails} -body {
    qam::codes {0.0 0.0}
} -returnCodes error -result {the signal has no amplitude}

cleanupTests
