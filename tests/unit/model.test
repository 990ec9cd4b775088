# Real-number model tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set work [file join [temporaryDirectory] model_test]
file mkdir $work

# Compile the model on the tables given and run it on {code phase} lines
proc run_model {tables stimulus} {
    global root work
    set options {}
    dict for {name path} $tables {
        lappend options -Pmodel_tb.$name="$path"
    }
    exec iverilog -g2012 -Wall -o [file join $work model.vvp] {*}$options \
        [file join $root rtl dubhe_polar_model.sv] [file join $root benches model_tb.sv] 2>@1
    set handle [open [file join $work stimulus.txt] w]
    foreach line $stimulus {
        puts $handle [join $line " "]
    }
    close $handle
    file delete [file join $work response.txt]
    exec vvp -n [file join $work model.vvp] +stimulus=[file join $work stimulus.txt] +response=[file join $work response.txt]
    set handle [open [file join $work response.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [lmap line $lines {regexp -all -inline {\S+} $line}]
}

# Lattice balun of ratio 8 into 50 ohm with elements of Q 15 and 100 pF blocks, from an AC run of the bench balun
set balun_gain 0.3381243
set balun_phase -1.56574

puts "model tests: compiling the model on hand-made tables"

test model-1 {full code gives the table amplitude times the balun gain} -body {
    set line [lindex [run_model [list CODE_TABLE $cases/model_table_hand.txt] {{127 0}}] 0]
    format %.5f [expr {[lindex $line 1] / (127 * 0.02)}]
} -result [format %.5f $balun_gain]

test model-2 {the load voltage follows the carrier phase, the table phase and the balun phase} -body {
    set lines [run_model [list CODE_TABLE $cases/model_table_hand.txt] {{64 0} {64 1.2} {10 1.2}}]
    lmap line $lines {format %.4f [lindex $line 2]}
} -result [list [format %.4f [expr {0.1 + $balun_phase}]] [format %.4f [expr {1.3 + $balun_phase}]] [format %.4f [expr {1.2 + $balun_phase}]]]

test model-3 {the instantaneous voltage is the amplitude times the sine of the load phase} -body {
    set line [lindex [run_model [list CODE_TABLE $cases/model_table_hand.txt] {{100 2.0}}] 0]
    lassign $line voltage amplitude phase
    format %.6f [expr {$voltage - $amplitude * sin($phase)}]
} -result 0.000000

test model-4 {a garbled code table fails} -body {
    run_model [list CODE_TABLE $cases/model_table_garbled.txt] {{127 0}}
} -returnCodes error -match glob -result {*unreadable line*}

test model-5 {a table without code 127 fails} -body {
    run_model [list CODE_TABLE $cases/model_table_short.txt] {{127 0}}
} -returnCodes error -match glob -result {*holds 127 codes, not 128*}

test model-6 {a missing table fails} -body {
    run_model [list CODE_TABLE $cases/no_such_table.txt] {{127 0}}
} -returnCodes error -match glob -result {*cannot open*}

test model-7 {the static equation sums the cells that are on in both halves} -body {
    set lines [run_model [list CELL_TABLE $cases/model_cells_ideal.txt] {{127 0} {9 0} {4 0}}]
    lmap line $lines {format %.6f [expr {[lindex $line 1] / $balun_gain / 200.0}]}
} -result {0.025400 0.001800 0.000800}

test model-8 {a 7-unit thermometer cell in one half is one unit short from code 48 on} -body {
    set lines [run_model [list CELL_TABLE $cases/model_cells_weak.txt] {{47 0} {48 0} {127 0}}]
    lmap line $lines {format %.1f [expr {[lindex $line 1] / $balun_gain / 200.0 / 1e-4}]}
} -result {94.0 95.0 253.0}

test model-9 {the static path takes its phase from the code table} -body {
    set lines [run_model [list CELL_TABLE $cases/model_cells_ideal.txt CODE_TABLE $cases/model_table_hand.txt] {{100 0} {20 0}}]
    lmap line $lines {format %.4f [lindex $line 2]}
} -result [list [format %.4f [expr {0.1 + $balun_phase}]] [format %.4f $balun_phase]]

file delete -force $work
cleanupTests
