#!/usr/bin/env tclsh
# Logic bench of dubhe_ctrl

namespace eval logic {
    variable build_dir build/logic
    variable rtl rtl/dubhe_ctrl.sv
    variable gates build/logic/dubhe_ctrl_gates.v
    variable labels {rtl RTL gates "gate netlist"}

    # Cell models of the kit, functional with a 0.1 ns flop delay
    variable model_defines {-DFUNCTIONAL -DUNIT_DELAY=#0.1}

    # The reset of the gate netlist passes two flops, 0.2 ns in these models
    variable pd_settle_ns 0.5

    # Model and its table, beside dubhe_ctrl in the self-checking bench
    variable model rtl/dubhe_polar_model.sv
    variable model_table tests/cases/model_table_linear.txt
}

# Run one tool with its output in a log file
proc logic::run_tool {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        error "$tool not found on PATH"
    }
    if {[catch {exec {*}$args >& $log} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$tool exited with status [lindex $code 2], see $log"
        }
        error "$tool failed: $result"
    }
}

# Read exactly one figure line from a log
proc logic::read_figure {log name} {
    if {![file exists $log]} {
        error "$log is missing"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
    if {[llength $values] != 2} {
        error "expected exactly one line '$name = N' in $log, found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

# Check that the gate netlist exists and is newer than the RTL
proc logic::check_gates {gates rtl} {
    if {![file exists $gates]} {
        error "$gates is missing; run make logic"
    }
    if {[file mtime $gates] < [file mtime $rtl]} {
        error "$gates is older than $rtl; run make logic"
    }
}

# Return the design files and options of one run
proc logic::design_sources {run name} {
    variable rtl
    variable gates
    variable model_defines
    variable pd_settle_ns
    switch -- $run {
        rtl {
            return [list $rtl]
        }
        gates {
            if {![info exists ::env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            set models $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
            foreach model {primitives.v sky130_fd_sc_hd.v} {
                if {![file exists $models/$model]} {
                    error "$models/$model is missing"
                }
            }
            set sources [list {*}$model_defines $models/primitives.v $models/sky130_fd_sc_hd.v $gates]
            if {$name eq "dubhe_ctrl_tb"} {
                lappend sources -P$name.PD_SETTLE_NS=$pd_settle_ns
            }
            return $sources
        }
        default {
            error "unknown run $run"
        }
    }
}

# Return the model sources of a testbench that holds the model
proc logic::model_sources {name} {
    variable model
    variable model_table
    if {$name ne "dubhe_ctrl_tb"} {
        return {}
    }
    foreach path [list $model $model_table] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    return [list $model "-P$name.MODEL_TABLE=\"[file normalize $model_table]\""]
}

# Compile and run one testbench on the RTL or the gate netlist
proc logic::run_bench {run name figure} {
    variable build_dir
    variable labels
    set source tests/logic/$name.sv
    if {![file exists $source]} {
        error "$source is missing"
    }
    set label [dict get $labels $run]
    set stem $build_dir/${name}_$run
    puts "compiling $name on the $label"
    run_tool $stem.compile.log iverilog -g2012 -Wall -o $stem.vvp {*}[design_sources $run $name] {*}[model_sources $name] $source
    puts "running $name on the $label"
    run_tool $stem.log vvp -n $stem.vvp
    set value [read_figure $stem.log $figure]
    puts "$name on the $label done, $figure $value, log in $stem.log"

    # Show the first reported misses
    if {$value > 0} {
        set handle [open $stem.log r]
        set shown 0
        while {$shown < 10 && [gets $handle line] >= 0} {
            if {[regexp {^(mismatch|unknown) at } $line]} {
                puts "  $line"
                incr shown
            }
        }
        close $handle
    }
    return $value
}

# Run both benches on the RTL and the gate netlist, and add their counts
proc logic::run {} {
    variable build_dir
    variable rtl
    variable gates
    variable labels
    if {![file exists $rtl]} {
        error "$rtl is missing; run from the project root"
    }
    check_gates $gates $rtl
    file mkdir $build_dir
    set totals [dict create failures 0 unknown_outputs 0]
    foreach run {rtl gates} {
        set failures [run_bench $run dubhe_ctrl_tb failures]
        set unknown [run_bench $run dubhe_ctrl_reset_tb unknown_outputs]
        puts "[dict get $labels $run]: $failures failures, $unknown unknown outputs"
        dict incr totals failures $failures
        dict incr totals unknown_outputs $unknown
    }
    return $totals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::run} totals]} {
        puts stderr "logic bench: $totals"
        exit 1
    }
    puts "failures = [dict get $totals failures]"
    puts "unknown_outputs = [dict get $totals unknown_outputs]"
}
