# Logic bench tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts logic_bench.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build logic_bench_test]

test figure-1 {a log with one figure line reads its value} -body {
    logic::read_figure [file join $cases logic_failures.log] failures
} -result 3

test figure-2 {a log with the figure twice fails} -body {
    logic::read_figure [file join $cases logic_two_figures.log] failures
} -returnCodes error -match glob -result {*exactly one line 'failures = N'*found 2}

test figure-3 {a log without the figure fails} -body {
    logic::read_figure [file join $cases logic_failures.log] unknown_outputs
} -returnCodes error -match glob -result {*found 0}

test sources-1 {the gate run reads the kit's functional models, and only the main bench waits out the reset} -body {
    set bench [logic::design_sources gates dubhe_ctrl_tb]
    set reset [logic::design_sources gates dubhe_ctrl_reset_tb]
    list [lrange $bench 0 1] [file tail [lindex $bench 3]] [lindex $bench end] [string match *PD_SETTLE* $reset]
} -result {{-DFUNCTIONAL -DUNIT_DELAY=#0.1} sky130_fd_sc_hd.v -Pdubhe_ctrl_tb.PD_SETTLE_NS=0.5 0}

test sources-2 {an unknown run fails} -body {
    logic::design_sources nokit dubhe_ctrl_tb
} -returnCodes error -result {unknown run nokit}

test gates-1 {a gate netlist older than the RTL fails} -setup {
    file mkdir $scratch
    set old [file join $scratch gates.v]
    set new [file join $scratch rtl.sv]
    close [open $old w]
    close [open $new w]
    file mtime $old [expr {[file mtime $new] - 10}]
} -body {
    logic::check_gates $old $new
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*older than*}

test gates-2 {a missing gate netlist fails} -body {
    logic::check_gates [file join $cases no_gates.v] [file join $root rtl dubhe_ctrl.sv]
} -returnCodes error -match glob -result {*no_gates.v is missing; run make logic}

test gates-3 {a flop without reset in the gate netlist leaves unknown outputs} -setup {
    file mkdir $scratch
    set saved [list $logic::gates $logic::build_dir]
    set handle [open [file join $root build logic dubhe_ctrl_gates.v] r]
    set netlist [read $handle]
    close $handle

    # Deliberate test bug: the rowf[0] flop loses its reset in a copy
    set count [regsub {(\.Q\(rowf\[0\]\),\s*\.RESET_B\()[^)]*\)} $netlist "\\11'b1)" netlist]
    set handle [open [file join $scratch gates.v] w]
    puts -nonewline $handle $netlist
    close $handle
    set logic::gates [file join $scratch gates.v]
    set logic::build_dir $scratch
} -body {
    set previous [pwd]
    cd $root
    set unknown [logic::run_bench gates dubhe_ctrl_reset_tb unknown_outputs]
    cd $previous
    list $count [expr {$unknown > 0}]
} -cleanup {
    lassign $saved logic::gates logic::build_dir
    file delete -force $scratch
} -result {1 1}

test model-1 {only the self-checking bench holds the model, with its table as a parameter} -body {
    set previous [pwd]
    cd $root
    set sources [logic::model_sources dubhe_ctrl_tb]
    set none [logic::model_sources dubhe_ctrl_reset_tb]
    cd $previous
    list [lindex $sources 0] [string match {-Pdubhe_ctrl_tb.MODEL_TABLE="*model_table_linear.txt"} [lindex $sources 1]] $none
} -result {rtl/dubhe_polar_model.sv 1 {}}

test model-2 {a missing model table fails} -setup {
    set saved $logic::model_table
    set logic::model_table [file join $cases no_such_table.txt]
} -body {
    logic::model_sources dubhe_ctrl_tb
} -cleanup {
    set logic::model_table $saved
} -returnCodes error -match glob -result {*no_such_table.txt is missing}

cleanupTests
