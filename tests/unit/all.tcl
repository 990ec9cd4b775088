# Unit tests of the measurement scripts

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set total 0
set failed 0

# Keep the totals of the last summary, which covers every test file
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
}
runAllTests
puts "[expr {$::total - $::failed}] passed, $::failed failed"
exit [expr {$::failed > 0 || $::total == 0}]
