# Runs every tcltest file of tests/ in one process; prints the counts as
# "tests: N passed, N failed" and exits 1 on any failure.
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 \
    -tmpdir [file join [pwd] build tests]
file mkdir [file join [pwd] build tests]
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    # called after each file and once more for the whole run: the last call holds the sums
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
