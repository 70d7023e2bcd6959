# run every tcltest file under tests/; exits non-zero on any failure
package require tcltest 2.5
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -verbose e
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set ::passed 0
set ::failed 0
runAllTests
puts "tcltest: $::passed passed, $::failed failed"
if {$::failed > 0 || $::passed == 0} {
    exit 1
}
