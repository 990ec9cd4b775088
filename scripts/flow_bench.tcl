# OpenROAD flow bench of dubhe_ctrl

namespace eval flow {
    variable corners {slow fast}
    variable design dubhe_ctrl
    variable platform sky130hd
    variable tools {make openroad yosys klayout}
}

# Return the text of a report or log
proc flow::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Return the slack per corner and check, and the electrical counts, of a corner report
proc flow::read_corners {path {corners {slow fast}}} {
    set slack [dict create]
    set electrical [dict create]
    set section ""
    set ended 0
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trimright $line]
        if {$ended && $line ne ""} {
            error "$path: line $number follows the end marker"
        }
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^== (\S+) (setup|hold)$} $line -> corner check]} {
            if {$corner ni $corners} {
                error "$path: unknown corner $corner at line $number"
            }
            if {[dict exists $slack $corner $check]} {
                error "$path: $corner $check appears twice"
            }
            set section [list $corner $check]
            dict set slack $corner $check {}
        } elseif {$line eq "== electrical"} {
            set section electrical
        } elseif {$line eq "== end"} {
            set ended 1
        } elseif {$section eq "electrical"
                && [regexp {^(max_slew|max_capacitance|max_fanout)_violations ([0-9]+)$} $line -> kind count]} {
            dict set electrical $kind $count
        } elseif {[llength $section] == 2
                && [regexp {^(\S.*?)\s+(-?[0-9]+(?:\.[0-9]+)?)$} $line -> group value]} {
            dict with slack {
                dict lappend [lindex $section 0] [lindex $section 1] $value
            }
        } else {
            error "$path: unparsed line $number: $line"
        }
    }
    if {!$ended} {
        error "$path has no end marker, so the flow's report step did not finish"
    }

    # Keep the worst group of each corner and check
    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                error "$path has no $check slack for corner $corner"
            }
            set values [dict get $slack $corner $check]
            if {[llength $values] == 0} {
                error "$path: no timed path for $check at corner $corner"
            }
            dict set worst $corner $check [tcl::mathfunc::min {*}$values]
        }
    }
    foreach kind {max_slew max_capacitance max_fanout} {
        if {![dict exists $electrical $kind]} {
            error "$path has no count of ${kind} violations"
        }
    }
    return [dict create slack $worst electrical $electrical]
}

# Return the worst slack of each check over the corners, with its corner
proc flow::worst_corner {slack} {
    set result [dict create]
    foreach check {setup hold} {
        set worstCorner ""
        dict for {corner checks} $slack {
            set value [dict get $checks $check]
            if {$worstCorner eq "" || $value < $worstValue} {
                set worstCorner $corner
                set worstValue $value
            }
        }
        if {$worstCorner eq ""} {
            error "no corner to judge"
        }
        dict set result ${check}_slack_ns $worstValue
        dict set result ${check}_corner $worstCorner
    }
    return $result
}

# Return the last count of a message in a log
proc flow::last_count {path pattern what} {
    set counts [regexp -all -inline -line -- $pattern [read_text $path]]
    if {[llength $counts] == 0} {
        error "$path reports no $what"
    }
    return [lindex $counts end]
}

# Count the router's DRC violations in its report and check them against its log
proc flow::read_drc {report log} {
    set count 0
    set number 0
    foreach line [split [read_text $report] "\n"] {
        incr number
        if {[regexp {^violation type: } $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs|bbox|congestion information|comment):?} $line]} {
            error "$report: unparsed line $number: $line"
        }
    }
    set logged [last_count $log {Number of violations = ([0-9]+)\.} "count of DRC violations"]
    if {$logged != $count} {
        error "$report lists $count violations, but $log ends with $logged"
    }
    return $count
}

# Count the nets and pins that break the antenna rules after routing
proc flow::read_antennas {log} {
    set nets [last_count $log {ANT-0002\] Found ([0-9]+) net violations} "antenna check"]
    set pins [last_count $log {ANT-0001\] Found ([0-9]+) pin violations} "antenna check"]
    return [expr {$nets + $pins}]
}

# Return the CPU seconds that the flow's steps logged
proc flow::cpu_seconds {logs} {
    set total 0.0
    set steps 0
    foreach log $logs {
        foreach {match user system} [regexp -all -inline -line \
                {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read_text $log]] {
            set total [expr {$total + $user + $system}]
            incr steps
        }
    }
    if {$steps == 0} {
        error "no step logged its CPU time"
    }
    return $total
}

# Judge a finished flow from its reports and logs
proc flow::judge {work} {
    variable corners
    variable design
    variable platform
    set reports [file join $work reports $platform $design base]
    set logs [file join $work logs $platform $design base]
    set timing [read_corners [file join $reports 6_corners.rpt] $corners]
    set drc [read_drc [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set antennas [read_antennas [file join $logs 5_2_route.log]]
    set electrical [dict get $timing electrical]
    set violations [expr {$drc + $antennas + [tcl::mathop::+ {*}[dict values $electrical]]}]
    return [dict merge [worst_corner [dict get $timing slack]] [dict create \
        violations $violations drc $drc antennas $antennas electrical $electrical \
        slack [dict get $timing slack]]]
}

# Run the stock flow in its own folder through make
proc flow::run {root work} {
    variable tools
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name does not name a folder"
        }
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH"
        }
    }
    puts "running make flow, log in [file join $work flow.log]"
    set start [clock milliseconds]
    set status [catch {exec make -C $root flow 2>@1} output]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        error "the flow failed after [format %.0f $wall] s:\n$output"
    }
    return $wall
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [pwd]
    set work [file join $root build flow]
    if {[catch {
        set wall [flow::run $root $work]
        set result [flow::judge $work]
        set cpu [flow::cpu_seconds [glob -directory [file join $work logs $flow::platform $flow::design base] *.log]]
    } message]} {
        puts stderr "flow bench: $message"
        exit 1
    }

    # Show each corner, the worst of them and the run time
    dict for {corner checks} [dict get $result slack] {
        puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" \
            $corner [dict get $checks setup] [dict get $checks hold]]
    }
    puts [format "worst setup at %s, worst hold at %s" [dict get $result setup_corner] [dict get $result hold_corner]]
    set electrical [dict get $result electrical]
    puts [format "router DRC %d, antenna %d, max slew %d, max capacitance %d, max fanout %d" \
        [dict get $result drc] [dict get $result antennas] [dict get $electrical max_slew] \
        [dict get $electrical max_capacitance] [dict get $electrical max_fanout]]
    puts [format "flow took %.0f s wall and %.0f s CPU" $wall $cpu]
    puts "violations = [dict get $result violations]"
    puts [format "setup_slack_ns = %.4f" [dict get $result setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $result hold_slack_ns]]
}
