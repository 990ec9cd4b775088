# Amplitude INL of the array alone

source [file join [file dirname [info script]] inl.tcl]

namespace eval array_inl {}

# Measure each code in the clock before the next code is retimed, and judge the line
# Code k reaches the decode lines at k clocks and is retimed half a clock later, so its
# output stands until the falling clock edge that retimes code k+1.
proc array_inl::run {path codesPath clockPeriod frequency {periods 4}} {
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set output [waves::column $columns v(rfout)]
    set codes [waves::read_codes $codesPath]
    if {[llength $codes] < 3} {
        error "$codesPath: only [llength $codes] codes"
    }

    set amplitudes [dict create]
    set index 0
    foreach code $codes {
        set stop [expr {($index + 1.5) * $clockPeriod}]
        dict set amplitudes $code [inl::amplitude $times $output $frequency $periods $stop]
        incr index
    }
    set pairs {}
    dict for {code value} $amplitudes {
        lappend pairs [list $code $value]
    }
    return [inl::worst $pairs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $folder array.txt]}]
    set codesPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : "benches/vectors/array.codes"}]
    puts "reading $path and $codesPath"
    if {[catch {array_inl::run $path $codesPath [expr {1.0 / 112.5e6}] 0.9e9} result]} {
        puts stderr "error: $result"
        exit 1
    }
    puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
    puts [format "lsb_mv = %.4f" [dict get $result lsb_mv]]
    puts "worst_code = [dict get $result worst_code]"
}
