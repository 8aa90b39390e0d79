package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests does not return a status. In one process the failure count runs
# on across the files, so the hook keeps its latest value.
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
}
runAllTests
if {$failed > 0} {
    puts "FAILED: $failed test(s)"
    exit 1
}
puts "all tests passed"
