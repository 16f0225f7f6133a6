# tclsh tests/cases/all.tcl: every *.test here; exits 1 on any failure
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tcl: [expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
