# Gate pulse widths of the cell timing bench

source [file join [file dirname [info script]] lib waves.tcl]

# Compare every gate pulse with the median gate pulse
proc pulse_widths {path {settle 20e-9}} {
    set columns [waves::read $path]
    set times [waves::column $columns time]
    set carrier [waves::column $columns v(log)]
    set gate [waves::column $columns v(xcell.g)]

    set threshold [waves::midlevel $carrier]
    set swing [expr {2 * $threshold}]
    if {$swing < 0.5} {
        error "$path: the carrier swings only [format %.3f $swing] V"
    }

    set carrierWidths {}
    foreach pulse [waves::high_pulses $times $carrier $threshold $settle] {
        lappend carrierWidths [lindex $pulse 1]
    }
    set gateWidths {}
    foreach pulse [waves::high_pulses $times $gate $threshold $settle] {
        lappend gateWidths [lindex $pulse 1]
    }
    if {[llength $carrierWidths] < 10 || [llength $gateWidths] < 10} {
        error "$path: [llength $carrierWidths] carrier and [llength $gateWidths] gate pulses, too few to judge"
    }

    set reference [waves::median $gateWidths]
    set sorted [lsort -real $gateWidths]
    return [dict create \
        carrier_width_ps [expr {[waves::median $carrierWidths] * 1e12}] \
        gate_width_ps [expr {$reference * 1e12}] \
        gate_pulses [llength $gateWidths] \
        min_pulse_ratio [expr {[lindex $sorted 0] / $reference}] \
        max_pulse_ratio [expr {[lindex $sorted end] / $reference}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $folder cell_timing.txt]}]
    puts "reading $path"
    if {[catch {pulse_widths $path} result]} {
        puts stderr "error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
