package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file *.test {*}$argv

# runAllTests returns normally whatever failed, so the counts are taken in the
# hook that its final cleanupTests calls before clearing them. A file that
# stopped with an error reports no counts and is listed only in a local
# variable of runAllTests, two frames up from the hook.
set total 0
set failed 0
set errored 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
    set ::errored [uplevel 2 {
        expr {[info exists testFileFailures] ? [llength $testFileFailures] : 0}
    }]
}

tcltest::runAllTests

if {$failed > 0 || $errored > 0 || $total == 0} {
    puts "all.tcl: $failed failed, $errored test files stopped with an error, $total run"
    exit 1
}
exit 0
