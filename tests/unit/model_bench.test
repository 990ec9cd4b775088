# Model bench tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases]
set work [file join [temporaryDirectory] model_bench_test]
file mkdir $work

puts "model bench tests: compiling the model on the hand-made table"
set image [model_bench::compile $work $cases/model_table_hand.txt]

test full-1 {the full-code power is that of the table amplitude through the balun into 50 ohm} -body {
    format %.3f [model_bench::full_code_dbm $image $work]
} -result [format %.3f [expr {10 * log10((127 * 0.02 * 0.3381243) ** 2 / 100 * 1e3)}]]

test simulate-1 {each stimulus line gives one response line} -body {
    llength [model_bench::simulate $image $work three {{0 0} {64 1} {127 2}}]
} -result 3

test simulate-2 {a code out of range fails} -body {
    model_bench::simulate $image $work wrong {{128 0}}
} -returnCodes error -match glob -result {the model failed:*unreadable line*}

# Return the EVM in dB of 64-QAM with the amplitude quantised to the code and nothing else
proc quantised_evm_db {} {
    set symbols [qam::symbols 1 2000]
    set taps [qam::rrc [expr {1 / 3.0}] 15 32]
    lassign [qam::shape $symbols $taps 15] real imag
    lassign [qam::polar $real $imag] amplitudes phases
    set outReal {}
    set outImag {}
    foreach code [qam::codes $amplitudes] phase $phases {
        lappend outReal [expr {$code * cos($phase)}]
        lappend outImag [expr {$code * sin($phase)}]
    }
    return [expr {20 * log10([qam::measure $symbols $outReal $outImag $taps 15 64])}]
}

test evm-1 {a linear table with no phase reads the EVM of the 7-bit quantisation alone} -body {
    file mkdir $work/linear
    set linear [model_bench::compile $work/linear $cases/model_table_linear.txt]
    expr {abs([model_bench::evm_db $linear $work/linear] - [quantised_evm_db]) < 0.05}
} -result 1

test evm-2 {a phase step of 0.1 rad at code 64 reads at least 20 dB worse than the quantisation} -body {
    expr {[model_bench::evm_db $image $work] > [quantised_evm_db] + 20}
} -result 1

test steady-1 {the figures of the transistor run are read from its log} -body {
    set handle [open $cases/model_steady_ok.log]
    set figures [model_bench::steady_figures [read $handle]]
    close $handle
    list [dict get $figures pout_dbm] [dict get $figures cpu_s]
} -result {8.3028696957e+00 282.477}

test steady-2 {a log without a figure fails} -body {
    set handle [open $cases/model_steady_missing.log]
    set text [read $handle]
    close $handle
    model_bench::steady_figures $text
} -returnCodes error -result {the transistor run gives no vcas_drift_mv}

file delete -force $work
cleanupTests
