# Model bench: tables, agreement at full code, and 64-QAM through the model

source [file join [file dirname [info script]] model_tables.tcl]
source [file join [file dirname [info script]] qam.tcl]

namespace eval model_bench {
    variable root $model_tables::root
    variable load_resistance 50.0
}

# Compile the model and its testbench on a table
proc model_bench::compile {folder table} {
    variable root
    set image [file join $folder model_tb.vvp]
    puts "compiling the model on [file tail $table]"
    if {[catch {exec iverilog -g2012 -Wall -o $image -Pmodel_tb.CODE_TABLE="$table" \
            [file join $root rtl dubhe_polar_model.sv] [file join $root benches model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $image
}

# Run the model on lines of {code phase} and return lines of {voltage amplitude phase}
proc model_bench::simulate {image folder name stimulus} {
    set stimulusPath [file join $folder $name.stimulus]
    set responsePath [file join $folder $name.response]
    set handle [open $stimulusPath w]
    foreach line $stimulus {
        puts $handle [format "%d %.9e" {*}$line]
    }
    close $handle
    file delete $responsePath
    if {[catch {exec vvp -n $image +stimulus=$stimulusPath +response=$responsePath 2>@1} message]} {
        error "the model failed: $message"
    }
    set handle [open $responsePath]
    set response {}
    foreach line [split [string trim [read $handle]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]} {
            close $handle
            error "$responsePath: unreadable line '$line'"
        }
        lappend response $fields
    }
    close $handle
    if {[llength $response] != [llength $stimulus]} {
        error "the model answered [llength $response] of [llength $stimulus] samples"
    }
    return $response
}

# Return the model's output power at full code in dBm, from its load voltage over one period
proc model_bench::full_code_dbm {image folder} {
    variable load_resistance
    set points 64
    set stimulus {}
    for {set index 0} {$index < $points} {incr index} {
        lappend stimulus [list 127 [expr {2 * $qam::pi * $index / $points}]]
    }
    set sum 0.0
    foreach line [simulate $image $folder full_code $stimulus] {
        set sum [expr {$sum + [lindex $line 0] ** 2}]
    }
    set power [expr {$sum / $points / $load_resistance}]
    if {$power <= 0} {
        error "the model gives no output at full code"
    }
    return [expr {10 * log10($power * 1e3)}]
}

# Return the EVM in dB of 64-QAM through the model
# 7.5 MSym/s at 15 samples a symbol is the code clock of 112.5 MS/s. The phase path is ideal
# and aligned, and the amplitude is quantised to the code without predistortion.
proc model_bench::evm_db {image folder} {
    set samples 15
    set symbols [qam::symbols 1 2000]
    set taps [qam::rrc [expr {1 / 3.0}] $samples 32]
    lassign [qam::shape $symbols $taps $samples] real imag
    lassign [qam::polar $real $imag] amplitudes phases
    set stimulus [lmap code [qam::codes $amplitudes] phase $phases {list $code $phase}]
    set outReal {}
    set outImag {}
    foreach line [simulate $image $folder qam $stimulus] {
        lassign $line voltage amplitude phase
        lappend outReal [expr {$amplitude * cos($phase)}]
        lappend outImag [expr {$amplitude * sin($phase)}]
    }
    return [expr {20 * log10([qam::measure $symbols $outReal $outImag $taps $samples 64])}]
}

# Run the settled full-code transistor run and return its figures
proc model_bench::transistors {folder header netlist} {
    variable root
    set deck [file join $folder model_steady.sp]
    set handle [open $deck w]
    puts $handle [model_tables::deck [file join $root benches model_steady.sp] $header $netlist]
    close $handle
    return [steady_figures [model_tables::run_spice $deck [file join $folder model_steady.log]]]
}

# Read the figures of the transistor run from its log text
proc model_bench::steady_figures {text} {
    set figures [dict create]
    foreach name {pout_dbm settled_pct vdrv_drift_mv vcas_drift_mv simulated_ns} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "the transistor run gives no $name"
        }
        dict set figures $name $value
    }
    if {[regexp -line {^Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> value]} {
        dict set figures cpu_s $value
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "error: $name is not set; run this through signoff"
            exit 1
        }
    }
    set folder $env(SIGNOFF_DIR)
    if {[catch {
        # Make the tables at this corner
        set table [file join $folder model_table.txt]
        set tableFigures [model_tables::make $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $table]
        dict for {name value} $tableFigures {
            puts [format "table_%s = %.4f" $name $value]
        }

        # Run the model at full code
        set image [model_bench::compile $folder $table]
        set modelDbm [model_bench::full_code_dbm $image $folder]
        puts [format "model_pout_dbm = %.4f" $modelDbm]

        # Run the transistors at full code
        set steady [model_bench::transistors $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        dict for {name value} $steady {
            puts [format "steady_%s = %.4f" $name $value]
        }
        puts [format "agree_db = %.4f" [expr {abs($modelDbm - [dict get $steady pout_dbm])}]]

        # Run 64-QAM through the model
        puts "running 64-QAM through the model"
        puts [format "evm_db = %.3f" [model_bench::evm_db $image $folder]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}
