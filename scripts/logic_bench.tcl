#!/usr/bin/env tclsh
# Logic bench of dubhe_ctrl

set build_dir build/logic
set rtl rtl/dubhe_ctrl.sv

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# Run one tool with its output in a log file
proc run_tool {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
    if {[catch {exec {*}$args >& $log} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "$tool exited with status [lindex $code 2], see $log"
        }
        fail "$tool failed: $result"
    }
}

# Read exactly one figure line from a log
proc read_figure {log name} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
    if {[llength $values] != 2} {
        fail "expected exactly one line '$name = N' in $log, found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

# Compile and run one testbench
proc run_bench {name figure} {
    global build_dir rtl
    set source tests/logic/$name.sv
    if {![file exists $source]} {
        fail "$source is missing"
    }
    puts "compiling $name"
    run_tool $build_dir/$name.compile.log iverilog -g2012 -Wall -o $build_dir/$name.vvp $rtl $source
    puts "running $name"
    run_tool $build_dir/$name.log vvp -n $build_dir/$name.vvp
    set value [read_figure $build_dir/$name.log $figure]
    puts "$name done, log in $build_dir/$name.log"

    # Show the first reported misses
    if {$value > 0} {
        set handle [open $build_dir/$name.log r]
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

if {![file exists $rtl]} {
    fail "$rtl is missing; run from the project root"
}
file mkdir $build_dir

set failures [run_bench dubhe_ctrl_tb failures]
set unknown_outputs [run_bench dubhe_ctrl_reset_tb unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
