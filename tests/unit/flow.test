# Flow report tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts flow_bench.tcl]
set cases [file join $root tests cases]

test corners-1 {a known report gives the slow corner's setup slack and the fast corner's hold slack} -body {
    set timing [flow::read_corners [file join $cases flow_corners.rpt]]
    set worst [flow::worst_corner [dict get $timing slack]]
    dict with worst {list $setup_slack_ns $setup_corner $hold_slack_ns $hold_corner}
} -result {0.2690 slow 0.1039 fast}

test corners-2 {each corner keeps the worst of its path groups} -body {
    set timing [flow::read_corners [file join $cases flow_corners.rpt]]
    dict get $timing slack
} -result {slow {setup 0.2690 hold 0.2621} fast {setup 2.1925 hold 0.1039}}

test corners-3 {with the corners reversed the worst moves with them, negative slack too} -body {
    set timing [flow::read_corners [file join $cases flow_corners_reversed.rpt]]
    set worst [flow::worst_corner [dict get $timing slack]]
    dict with worst {list $setup_slack_ns $setup_corner $hold_slack_ns $hold_corner}
} -result {-0.3125 fast 0.2621 slow}

test corners-4 {a clean report counts no electrical violation} -body {
    dict get [flow::read_corners [file join $cases flow_corners.rpt]] electrical
} -result {max_slew 0 max_capacitance 0 max_fanout 0}

test corners-5 {electrical violations are counted by kind} -body {
    dict get [flow::read_corners [file join $cases flow_corners_electrical.rpt]] electrical
} -result {max_slew 1 max_capacitance 0 max_fanout 2}

test corners-6 {a garbled slack line fails} -body {
    flow::read_corners [file join $cases flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line 5: path delay*6.83 ns}

test corners-7 {a report without its end marker fails} -body {
    flow::read_corners [file join $cases flow_corners_truncated.rpt]
} -returnCodes error -match glob -result {*no end marker*}

test corners-8 {a corner without hold slack fails} -body {
    flow::read_corners [file join $cases flow_corners_no_hold.rpt]
} -returnCodes error -match glob -result {*no hold slack for corner fast}

test corners-9 {a missing report fails} -body {
    flow::read_corners [file join $cases flow_corners_none.rpt]
} -returnCodes error -match glob -result {*flow_corners_none.rpt is missing}

test corners-10 {a corner that the flow does not time fails} -body {
    flow::read_corners [file join $cases flow_corners.rpt] {slow nokit}
} -returnCodes error -match glob -result {*unknown corner fast*}

test drc-1 {a report of 15 violations that its log confirms reads 15} -body {
    flow::read_drc [file join $cases flow_drc_15.rpt] [file join $cases flow_route_15.log]
} -result 15

test drc-2 {an empty report with a clean last iteration reads 0} -body {
    flow::read_drc [file join $cases flow_drc_clean.rpt] [file join $cases flow_route_clean.log]
} -result 0

test drc-3 {a report that disagrees with its log fails} -body {
    flow::read_drc [file join $cases flow_drc_clean.rpt] [file join $cases flow_route_15.log]
} -returnCodes error -match glob -result {*lists 0 violations, but*ends with 15}

test drc-4 {a report that is not the router's fails} -body {
    flow::read_drc [file join $cases flow_corners.rpt] [file join $cases flow_route_clean.log]
} -returnCodes error -match glob -result {*unparsed line 1: == slow setup}

test drc-5 {a log without the router's count fails} -body {
    flow::read_drc [file join $cases flow_drc_clean.rpt] [file join $cases flow_corners.rpt]
} -returnCodes error -match glob -result {*reports no count of DRC violations}

test antenna-1 {net and pin violations of the last check are added} -body {
    list [flow::read_antennas [file join $cases flow_route_antenna.log]] \
        [flow::read_antennas [file join $cases flow_route_clean.log]]
} -result {5 0}

test antenna-2 {a log without an antenna check fails} -body {
    flow::read_antennas [file join $cases flow_drc_15.rpt]
} -returnCodes error -match glob -result {*reports no antenna check}

test judge-1 {a flow folder without its reports fails} -body {
    flow::judge [file join $cases flow_no_run]
} -returnCodes error -match glob -result {*6_corners.rpt is missing}

test run-1 {a flow step that fails fails the bench with its message} -setup {
    set scratch [file join $root build flow_test]
    file mkdir $scratch
    file copy -force [file join $cases flow_failed_step.mk] [file join $scratch Makefile]
} -body {
    flow::run $scratch [file join $scratch work]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {the flow failed after *detailed routing stopped*}

cleanupTests
