#!/usr/bin/env tclsh
# Test runner

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -verbose {start pass error} -singleproc 1

set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
